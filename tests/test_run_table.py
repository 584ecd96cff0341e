# ==============================================================================
# test_run_table.py -- the table of make run and the window figures it reads
# ==============================================================================
import csv
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import channel_figures  # noqa: E402
import run_table  # noqa: E402

T0 = 200.5e-9
ENC = {("enc_a", 27): 837.4, ("enc_a", 85): 923.1, ("enc_b", 27): 1402.5, ("enc_b", 85): 1574.4}
CELLS = "* The cells of bench {bench}\n* csa_core, extracted by the project\n* csa_core\n" \
        ".subckt csa_core in ref out\n.ends\n" + "".join(
            f"* {cell}\n.subckt {cell} a b\n.ends\n" for cell in ("bias", "shaper1", "biquad", "driver", "csa_bias"))


def pulse(sign, amplitude, peaking, rest):
    """Four-pole pulse peaking at T0 + peaking, on a rest level."""
    time = np.arange(0, 3.2e-6, 0.25e-9)
    x = np.clip((time - T0) / (peaking / 3), 0, None)
    return time, rest + sign * amplitude * x**3 * np.exp(3 - x) / 27


def make_run(folder, values=None, cells=CELLS):
    """A run folder as signoff sim leaves it, with the window post.log written
    by the real post script from known pulses."""
    spec = folder / "spec"
    window = spec / "window" / "tt"
    window.mkdir(parents=True)
    shapes = {"a_neg": (0.9, 160e-9, -0.5), "a_pos": (0.8, 150e-9, 0.5),
              "b_neg": (0.7, 300e-9, -0.49), "b_pos": (0.6, 290e-9, 0.51)}
    for name, sign in channel_figures.COMBINATIONS.items():
        amplitude, peaking, rest = shapes[name]
        np.savetxt(window / f"window_{name}.txt", np.column_stack(pulse(sign, amplitude, peaking, rest)), fmt="%.12e")
    with open(window / "post.log", "w") as stream:
        sys.stdout, saved = stream, sys.stdout
        try:
            assert channel_figures.main(["window", "--dir", str(window), "--t0", str(T0)]) == 0
        finally:
            sys.stdout = saved
    for bench, where in (("function", "tt"), ("window", "tt"), ("enc_a", "tt_temp_27"), ("enc_a", "tt_temp_85"),
                         ("enc_b", "tt_temp_27"), ("enc_b", "tt_temp_85")):
        (spec / bench / where).mkdir(parents=True, exist_ok=True)
        (spec / bench / where / "cells.spice").write_text(cells.format(bench=bench))
    if values is None:
        values = [(row, f"tt temp={temp}", number, "e") for (row, temp), number in ENC.items()]
        values += [("function", "tt", 2.0, ""), ("window_modes", "tt", 4.0, "")]
    with open(spec / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        table.writerows([*line, "schematic"] for line in values)
    return folder


def test_window_prints_each_pulse(tmp_path):
    figures = run_table.read_figures(make_run(tmp_path) / "spec" / "window" / "tt" / "post.log")
    assert figures["window_a_neg_peak_mv"] == pytest.approx(900, rel=1e-3)
    assert figures["window_a_neg_peaking_ns"] == pytest.approx(160, rel=1e-3)
    assert figures["window_a_neg_baseline_mv"] == pytest.approx(-500, abs=1e-6)
    assert figures["window_a_neg_sensitivity_mv_per_fc"] == pytest.approx(9.0, rel=1e-3)
    assert figures["window_b_pos_sensitivity_mv_per_fc"] == pytest.approx(600 / 500, rel=1e-3)
    assert figures["window_b_pos_baseline_mv"] == pytest.approx(510, abs=1e-6)
    assert figures["combinations_ok"] == 4


def test_known_run_gives_the_table(tmp_path, capsys):
    assert run_table.main([str(make_run(tmp_path))]) == 0
    out, err = capsys.readouterr()
    assert err == ""
    lines = out.splitlines()
    assert lines[0] == "make run: corner tt (tt devices, 1.20 V, 27 C)"
    assert "CSA core (csa_core) extracted from its layout" in lines[1]
    assert "every other block (bias, csa_bias, shaper1, biquad, driver) from its schematic" in lines[1]
    row = next(line for line in lines if line.startswith("A, 0 (negative), mode A"))
    assert row.split()[-8:] == ["900.0", "mV", "160.0", "ns", "9.000", "mV/fC", "-500.0", "mV"]
    row = next(line for line in lines if line.startswith("B, 1 (positive), mode B"))
    assert row.split()[-8:] == ["600.0", "mV", "290.0", "ns", "1.200", "mV/fC", "+510.0", "mV"]
    assert next(line for line in lines if line.startswith("mode A:")).split()[-4:] == ["837", "e", "923", "e"]
    assert next(line for line in lines if line.startswith("mode B:")).split()[-4:] == ["1402", "e", "1574", "e"]
    assert lines[-1] == "function: 2 of 2 modes correct; SAR window: 4 of 4 combinations inside"


def test_missing_enc_fails_with_the_reason(tmp_path, capsys):
    values = [(row, f"tt temp={temp}", number, "e") for (row, temp), number in ENC.items() if (row, temp) != ("enc_b", 85)]
    values += [("function", "tt", 2.0, ""), ("window_modes", "tt", 4.0, "")]
    assert run_table.main([str(make_run(tmp_path, values)), "--log", "build/run.log"]) == 1
    out, err = capsys.readouterr()
    assert "enc_b at tt temp=85 is missing" in err
    assert "build/run.log" in err
    assert "missing" in next(line for line in out.splitlines() if line.startswith("mode B:"))


def test_missing_window_figure_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    log = run / "spec" / "window" / "tt" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "b_neg_peaking" not in line))
    assert run_table.main([str(run)]) == 1
    assert "window_b_neg_peaking_ns is missing" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path, capsys):
    run = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    assert run_table.main([str(run)]) == 1
    assert "values.csv is missing" in capsys.readouterr().err


@pytest.mark.parametrize("garble", ["value", "header", "figure"])
def test_garbled_input_fails(tmp_path, capsys, garble):
    run = make_run(tmp_path)
    if garble == "value":
        path = run / "spec" / "values.csv"
        path.write_text(path.read_text().replace("923.1", "9x3.1"))
    elif garble == "header":
        (run / "spec" / "values.csv").write_text("enc_a;tt;837\n")
    else:
        path = run / "spec" / "window" / "tt" / "post.log"
        path.write_text(path.read_text().replace("window_a_pos_peak_mv = ", "window_a_pos_peak_mv = #"))
    assert run_table.main([str(run)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("run_table: ")


def test_a_failed_mode_fails(tmp_path, capsys):
    values = [(row, f"tt temp={temp}", number, "e") for (row, temp), number in ENC.items()]
    values += [("function", "tt", 1.0, ""), ("window_modes", "tt", 4.0, "")]
    assert run_table.main([str(make_run(tmp_path, values))]) == 1
    assert "function: 1 of 2 modes correct" in capsys.readouterr().err


def test_schematic_csa_core_fails(tmp_path, capsys):
    cells = CELLS.replace("* csa_core, extracted by the project\n", "")
    assert run_table.main([str(make_run(tmp_path, cells=cells))]) == 1
    out, err = capsys.readouterr()
    assert "did not simulate the extracted csa_core" in err
    assert "schematic csa_core" in out
