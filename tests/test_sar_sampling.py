# ==============================================================================
# test_sar_sampling.py -- kickback and settling figures of the SAR bench
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import enc  # noqa: E402
import sar_sampling  # noqa: E402

TINJ = 200e-9
TPEAK = 358e-9
PERIOD = 100e-9
TRACK = 30e-9


def held_pulse(time):
    x = np.clip((time - TINJ) / 40e-9, 0, None)
    return -0.5 + x**4 * np.exp(4 - x) / 256


def clocked_record(kicks, tau=15e-9):
    """Track clock with openings at TPEAK + k PERIOD and a kick of each
    amplitude, decaying with tau, after each closing."""
    time = np.arange(0, 900e-9, 0.05e-9)
    phase = (time - (TPEAK - 3 * PERIOD)) % PERIOD
    track = np.where(phase < PERIOD - TRACK, 0.0, 1.2)
    closings = [TPEAK - 3 * PERIOD + k * PERIOD - TRACK for k in range(1, 10)]
    out = held_pulse(time)
    for closing, kick in zip(closings, kicks):
        after = time >= closing
        out = out + np.where(after, kick * np.exp(-(time - closing) / tau), 0.0)
    array = np.where(track > 0.6, out, 0.0)
    return time, out, array, track


def held_record():
    time = np.arange(0, 900e-9, 0.05e-9)
    return time, held_pulse(time), held_pulse(time), np.full(time.size, 1.2)


def test_kick_and_its_residual_at_the_peak_sample():
    kicks = [0.020] * 9
    figures = sar_sampling.sampling_figures(clocked_record(kicks), held_record(), TINJ, TPEAK)
    # the sample is taken 0.2 ns before the opening, 29.8 ns after the closing
    residual = 0.020 * np.exp(-29.8 / 15) * (1 + np.exp(-100 / 15) + np.exp(-200 / 15))
    assert figures["peak_error"] == pytest.approx(residual, rel=0.02)
    assert figures["kick"] == pytest.approx(0.020, rel=0.02)
    assert figures["samples"] == 6
    assert figures["switch_error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["driver_error"] == pytest.approx(figures["worst_error"], rel=1e-9)


def test_lagging_array_is_the_switch_part():
    time, out, array, track = clocked_record([0.0] * 9)
    array = np.where(track > 0.6, out + 0.003, 0.0)
    figures = sar_sampling.sampling_figures((time, out, array, track), held_record(), TINJ, TPEAK)
    assert figures["switch_error"] == pytest.approx(0.003, rel=1e-6)
    assert figures["driver_error"] == pytest.approx(0.0, abs=1e-9)
    assert figures["peak_error"] == pytest.approx(0.003, rel=1e-6)


def test_negative_kick_gives_negative_figures():
    figures = sar_sampling.sampling_figures(clocked_record([-0.020] * 9), held_record(), TINJ, TPEAK)
    assert figures["peak_error"] < 0
    assert figures["kick"] == pytest.approx(-0.020, rel=0.02)


@pytest.mark.parametrize("kicks, worst", [([0.0, 0.005, 0.0, -0.008, 0.0, 0.0, 0.0, 0.0, 0.0], -0.008),
                                          ([0.0, -0.008, 0.0, 0.005, 0.0, 0.0, 0.0, 0.0, 0.0], -0.008),
                                          ([0.0, 0.008, 0.0, -0.005, 0.0, 0.0, 0.0, 0.0, 0.0], 0.008)])
def test_worst_kick_is_the_largest_either_way(kicks, worst):
    figures = sar_sampling.sampling_figures(clocked_record(kicks), held_record(), TINJ, TPEAK)
    assert figures["kick"] == pytest.approx(worst, rel=0.02)
    assert figures["worst_error"] * np.sign(worst) > 0


def test_clock_that_never_moves_is_an_error():
    time, out, array, _ = clocked_record([0.0] * 9)
    with pytest.raises(enc.MeasureError):
        sar_sampling.sampling_figures((time, out, array, np.full(time.size, 1.2)), held_record(), TINJ, TPEAK)


def test_missing_and_garbled_files_fail(tmp_path):
    assert sar_sampling.main(["measure", "--dir", str(tmp_path)]) == 1
    time, out, array, track = clocked_record([0.01] * 9)
    rows = np.column_stack([time, out, time, array, time, track])
    for mode in ("a", "b"):
        for kind in ("clocked", "held"):
            np.savetxt(tmp_path / f"sar_{mode}_{kind}.txt", rows, fmt="%.12e")
    assert sar_sampling.main(["measure", "--dir", str(tmp_path)]) == 0
    text = (tmp_path / "sar_b_held.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "sar_b_held.txt").write_text("\n".join(text) + "\n")
    assert sar_sampling.main(["measure", "--dir", str(tmp_path)]) == 1
