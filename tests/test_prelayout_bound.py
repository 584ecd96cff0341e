# ==============================================================================
# test_prelayout_bound.py -- tests of the pre_layout bound record
# ==============================================================================
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import prelayout_bound  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_pair.spice"
HEADER = "row,where,value,unit,netlist\n"


def values_file(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def full_set(shift=0.0):
    lines = []
    for corner in prelayout_bound.CORNERS:
        lines += [f"enc_a,{corner} temp=85,{900 + shift},e,schematic",
                  f"enc_b,{corner} temp=85,{1500 + shift},e,schematic",
                  f"csa_phase_margin,{corner} cdet=0 range=0,{60 - shift},deg,schematic"]
    return lines


# ------------------------------------------------------------------------------
# Netlist copy
# ------------------------------------------------------------------------------

def test_every_mos_gets_pre_layout_one():
    text, count = prelayout_bound.with_pre_layout(CASE.read_text(), 1)
    assert count == 6
    assert "pre_layout=0" not in text
    assert text.count("pre_layout=1") == 6
    assert "X6 da vss vss rppd l=19.2u w=20u b=0" in text


def test_mos_line_without_pre_layout_fails():
    text = CASE.read_text().replace(" pre_layout=0", "", 1)
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.with_pre_layout(text, 1)


def test_netlist_with_no_mos_fails():
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.with_pre_layout(".subckt a b\n.ends a\n", 1)


def test_run_netlist_is_read_inside_csa_core_only(tmp_path):
    core = CASE.read_text().replace(".subckt pair", ".subckt csa_core").replace(".ends pair", ".ends csa_core")
    other = ".subckt shaper1 a b\nxm1 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends shaper1\n"
    folder = tmp_path / "bound" / "spec" / "enc_a" / "tt_temp_27"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(prelayout_bound.with_pre_layout(core, 1)[0] + other)
    assert prelayout_bound.check_runs(tmp_path / "bound", "1") == (1, [6])
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.check_runs(tmp_path / "bound", "0")


def test_one_device_left_at_zero_fails(tmp_path):
    core = CASE.read_text().replace(".subckt pair", ".subckt csa_core").replace(".ends pair", ".ends csa_core")
    text = prelayout_bound.with_pre_layout(core, 1)[0].replace("pre_layout=1", "pre_layout=0", 1)
    folder = tmp_path / "bound" / "spec" / "enc_a" / "tt_temp_27"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(text)
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.check_runs(tmp_path / "bound", "1")


def test_no_run_netlist_fails(tmp_path):
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.check_runs(tmp_path, "1")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_paired_by_row_and_place(tmp_path):
    layout = prelayout_bound.read_values(values_file(tmp_path / "a", full_set()) / "spec" / "values.csv")
    bound = prelayout_bound.read_values(values_file(tmp_path / "b", full_set(40.0)) / "spec" / "values.csv")
    rows = prelayout_bound.pair_up(layout, bound)
    assert len(rows) == 12
    first = rows[0]
    assert first[:4] == ("enc_a", "tt temp=85", 900.0, 940.0)
    assert "| enc_a | tt temp=85 | 900.0 e | 940.0 e | +40.0 e | at most 800 e | no |" in prelayout_bound.table(rows)
    margin = [row for row in rows if row[0] == "csa_phase_margin"][0]
    assert (margin[2], margin[3]) == (60.0, 20.0)


def test_missing_bound_figure_fails(tmp_path):
    layout = prelayout_bound.read_values(values_file(tmp_path / "a", full_set()) / "spec" / "values.csv")
    bound = prelayout_bound.read_values(values_file(tmp_path / "b", full_set()[1:]) / "spec" / "values.csv")
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.pair_up(layout, bound)


def test_missing_corner_fails(tmp_path):
    lines = [line for line in full_set() if not line.startswith("enc_b,fast_hot_low")]
    layout = prelayout_bound.read_values(values_file(tmp_path / "a", lines) / "spec" / "values.csv")
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.pair_up(layout, dict(layout))


def test_garbled_figure_fails(tmp_path):
    path = values_file(tmp_path / "a", ["enc_a,tt temp=27,8x0,e,schematic"]) / "spec" / "values.csv"
    with pytest.raises(prelayout_bound.BoundError):
        prelayout_bound.read_values(path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_highest_enc_and_the_lowest_margin(order):
    rows = [("enc_a", "tt temp=27", 880.0, 950.0, "e", 800, "max"),
            ("enc_a", "fast_hot temp=85", 960.0, 1040.0, "e", 800, "max"),
            ("csa_phase_margin", "tt cdet=0 range=0", 62.0, 58.0, "deg", 55, "min"),
            ("csa_phase_margin", "slow_cold cdet=0 range=1", 59.0, 54.0, "deg", 55, "min")][::order]
    assert prelayout_bound.worst(rows, "enc_a")[3] == 1040.0
    assert prelayout_bound.worst(rows, "csa_phase_margin")[3] == 54.0
    assert not prelayout_bound.holds(54.0, 55, "min")
    assert prelayout_bound.holds(800.0, 800, "max")
