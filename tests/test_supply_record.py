# ==============================================================================
# test_supply_record.py -- supply rejection record
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import supply_record  # noqa: E402

SUPPLY = {"supply_a_1k": 0.43, "supply_a_1m": 0.87, "supply_b_1k": 0.38, "supply_b_1m": 0.61,
          "supply_gain_max": 0.87}


def write_log(path, figures, extra=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" + extra
                    + "".join(f"{name} = {value:e}\n" for name, value in figures.items()))
    return path


def split(total_scale=1.0):
    figures = {name: 0.01 for name in supply_record.path_names()}
    for mode in supply_record.MODES:
        for frequency in supply_record.FREQUENCIES:
            figures[f"total_{mode}_{frequency}"] = SUPPLY[f"supply_{mode}_{frequency}"] * total_scale
    return figures


def test_figures_are_read_and_other_lines_left(tmp_path):
    path = write_log(tmp_path / "run.log", SUPPLY, extra="vsupply#branch   -0.0033\nnoise = garbled words\n")
    figures = supply_record.read_figures(path, supply_record.SUPPLY_FIGURES)
    assert figures == pytest.approx(SUPPLY)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    with pytest.raises(supply_record.RecordError):
        supply_record.read_figures(tmp_path / "none.log", supply_record.SUPPLY_FIGURES)
    partial = dict(SUPPLY)
    del partial["supply_b_1m"]
    path = write_log(tmp_path / "partial.log", partial)
    with pytest.raises(supply_record.RecordError):
        supply_record.read_figures(path, supply_record.SUPPLY_FIGURES)
    path = write_log(tmp_path / "garbled.log", SUPPLY, extra="supply_a_1k = 0.4x3\n")
    with pytest.raises(supply_record.RecordError):
        supply_record.read_figures(path, supply_record.SUPPLY_FIGURES)
    path = write_log(tmp_path / "nan.log", {**SUPPLY, "supply_a_1m": float("nan")})
    with pytest.raises(supply_record.RecordError):
        supply_record.read_figures(path, supply_record.SUPPLY_FIGURES)


def test_a_split_without_its_driverless_total_fails(tmp_path):
    figures = split()
    del figures["without_driver_b_1m"]
    path = write_log(tmp_path / "split.log", figures)
    with pytest.raises(supply_record.RecordError):
        supply_record.read_figures(path, supply_record.path_names())


def test_split_total_must_match_the_supply_bench():
    supply_record.check_totals(SUPPLY, split(1.01), "tt")
    with pytest.raises(supply_record.RecordError):
        supply_record.check_totals(SUPPLY, split(2.0), "tt")
    with pytest.raises(supply_record.RecordError):
        supply_record.check_totals(SUPPLY, split(0.5), "tt")


def test_largest_share_in_both_orders():
    figures = split()
    figures["driver_a_1k"] = 0.42
    figures["csa_a_1k"] = 0.20
    assert supply_record.largest_share(figures, "a", "1k") == ("driver", 0.42)
    figures["driver_a_1k"] = 0.20
    figures["csa_a_1k"] = 0.42
    assert supply_record.largest_share(figures, "a", "1k") == ("csa", 0.42)


def test_record_marks_the_row(tmp_path, monkeypatch):
    monkeypatch.setattr(supply_record, "commit", lambda: "abc1234")
    met = {"supply_a_1k": 0.02, "supply_a_1m": 0.05, "supply_b_1k": 0.03, "supply_b_1m": 0.09,
           "supply_gain_max": 0.09}
    text = supply_record.record(["tt", "fast_hot"], {"tt": SUPPLY, "fast_hot": met},
                                {"tt": split(), "fast_hot": split()}, "make supply")
    assert "| tt | 0.430 | 0.870 | 0.380 | 0.610 | 0.870 | missed |" in text
    assert "| fast_hot | 0.020 | 0.050 | 0.030 | 0.090 | 0.090 | met |" in text
    assert "| total without the driver | 0.010 | 0.010 | 0.010 | 0.010 |" in text


def test_every_locked_corner_is_asked_for():
    supply_record.check_corners(list(supply_record.LOCKED_CORNERS))
    supply_record.check_corners(["fast_hot_low", "tt", "fast_hot", "slow_cold"])
    with pytest.raises(supply_record.RecordError):
        supply_record.check_corners(["tt", "slow_cold", "fast_hot"])
    with pytest.raises(supply_record.RecordError):
        supply_record.check_corners(["tt", "slow_cold", "fast_hot", "fast_hot_low", "tt"])


def write_run(folder, corners, skip=None):
    for corner in corners:
        if corner != skip:
            write_log(folder / "spec" / "supply" / corner / "run.log", SUPPLY)
        write_log(folder / "spec" / "supply_paths" / corner / "run.log", split())


def test_main_records_the_four_locked_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(supply_record, "commit", lambda: "abc1234")
    write_run(tmp_path, supply_record.LOCKED_CORNERS)
    out = tmp_path / "supply.md"
    assert supply_record.main([str(tmp_path), "--out", str(out)]) == 0
    text = out.read_text()
    for corner in supply_record.LOCKED_CORNERS:
        assert f"| {corner} | 0.430 | 0.870 | 0.380 | 0.610 | 0.870 | missed |" in text
        assert f"## {corner}\n" in text


def test_main_fails_on_a_missing_corner(tmp_path):
    write_run(tmp_path, supply_record.LOCKED_CORNERS, skip="fast_hot_low")
    out = tmp_path / "supply.md"
    assert supply_record.main([str(tmp_path), "--out", str(out)]) == 1
    assert not out.exists()
    write_run(tmp_path, supply_record.LOCKED_CORNERS)
    assert supply_record.main([str(tmp_path), "--corners", "tt,slow_cold,fast_hot", "--out", str(out)]) == 1
    assert not out.exists()
