# ==============================================================================
# test_channel_figures.py -- linearity, function and pile-up figures
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import channel_figures  # noqa: E402
import enc  # noqa: E402

T0 = 200.5e-9


def shaped(time, t0, amplitude, peaking):
    """Four-pole pulse (CR-RC^3), peaking exactly at t0 + peaking."""
    x = np.clip((time - t0) / (peaking / 3), 0, None)
    return amplitude * x**3 * np.exp(3 - x) / 27


def write(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.12e")


def mode_pulse(mode, amplitude_share=1.0, peaking_share=1.0, baseline=None):
    time = np.arange(0, 3.2e-6, 0.5e-9)
    sign = mode["sign"]
    rest = -0.55 * sign if baseline is None else baseline
    return time, rest + sign * shaped(time, T0, amplitude_share * mode["amplitude_v"], peaking_share * mode["peaking_s"])


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_straight_line_has_no_nonlinearity():
    charges = np.arange(10, 101, 10.0)
    figures = channel_figures.linearity(charges, 9.9 * charges)
    assert figures["sensitivity_mv_per_fc"] == pytest.approx(9.9, rel=1e-9)
    assert figures["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("where", [0, 9])
def test_one_point_off_the_line(where):
    charges = np.arange(10, 101, 10.0)
    amplitudes = 2.0 * charges
    amplitudes[where] += 4.0
    figures = channel_figures.linearity(charges, amplitudes)
    fit = np.polyfit(charges, amplitudes, 1)
    expected = 100 * np.max(np.abs(amplitudes - np.polyval(fit, charges))) / np.max(np.polyval(fit, charges))
    assert figures["nonlinearity_pct"] == pytest.approx(expected, rel=1e-9)
    assert 1.0 < figures["nonlinearity_pct"] < 3.0


def test_falling_amplitude_is_an_error():
    charges = np.arange(10, 101, 10.0)
    with pytest.raises(enc.MeasureError):
        channel_figures.linearity(charges, 100 - charges)


def test_linearity_from_files(tmp_path, capsys):
    time = np.arange(0, 1.2e-6, 0.25e-9)
    for point in range(1, 11):
        write(tmp_path / f"point_{point}.txt", time, -0.55 + shaped(time, T0, 0.099 * point, 158e-9))
    assert channel_figures.main(["linearity", "--dir", str(tmp_path), "--full-scale=-100e-15",
                                 "--t0", str(T0), "--sign", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["sensitivity_mv_per_fc"]) == pytest.approx(9.9, rel=1e-3)
    assert float(printed["nonlinearity_pct"]) < 0.05


def test_missing_point_fails(tmp_path, capsys):
    time = np.arange(0, 1.2e-6, 0.25e-9)
    for point in range(1, 10):
        write(tmp_path / f"point_{point}.txt", time, shaped(time, T0, 0.099 * point, 158e-9))
    assert channel_figures.main(["linearity", "--dir", str(tmp_path), "--full-scale=-100e-15",
                                 "--t0", str(T0), "--sign", "1"]) == 1
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Main function
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["a", "b"])
def test_nominal_pulse_passes(name):
    mode = channel_figures.MODES[name]
    shape, reasons = channel_figures.mode_verdict(*mode_pulse(mode), T0, mode)
    assert reasons == []
    assert shape["peaking"] == pytest.approx(mode["peaking_s"], rel=0.01)


@pytest.mark.parametrize("name", ["a", "b"])
@pytest.mark.parametrize("change, word", [
    ({"amplitude_share": 0.5}, "amplitude"),
    ({"peaking_share": 2.0}, "peaking"),
    ({"amplitude_share": 1.2, "baseline": None}, "window"),
])
def test_bad_pulse_fails(name, change, word):
    mode = channel_figures.MODES[name]
    _, reasons = channel_figures.mode_verdict(*mode_pulse(mode, **change), T0, mode)
    assert any(word in reason for reason in reasons)


@pytest.mark.parametrize("name", ["a", "b"])
def test_wrong_sign_fails(name):
    mode = channel_figures.MODES[name]
    time, value = mode_pulse(mode)
    _, reasons = channel_figures.mode_verdict(time, -value, T0, mode)
    assert reasons


def test_pulse_that_does_not_return_fails():
    mode = channel_figures.MODES["a"]
    time, value = mode_pulse(mode)
    value = value + 0.05 * (time > T0)
    _, reasons = channel_figures.mode_verdict(time, value, T0, mode)
    assert any("baseline" in reason for reason in reasons)


def test_function_counts_modes(tmp_path, capsys):
    write(tmp_path / "mode_a.txt", *mode_pulse(channel_figures.MODES["a"]))
    write(tmp_path / "mode_b.txt", *mode_pulse(channel_figures.MODES["b"], amplitude_share=0.5))
    assert channel_figures.main(["function", "--dir", str(tmp_path), "--t0", str(T0)]) == 0
    assert "modes_ok = 1" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Pile-up
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("second, expected", [(1.0, 0.0), (1.1, 10.0), (0.9, 10.0)])
def test_second_peak_error(second, expected):
    time = np.arange(0, 4.2e-6, 0.5e-9)
    value = 0.55 - shaped(time, T0, 0.99, 297e-9) - shaped(time, T0 + 2e-6, second * 0.99, 297e-9)
    error = channel_figures.pileup_error(time, value, T0, 2e-6, -1)
    assert error == pytest.approx(expected, abs=0.05)


def test_pileup_run_too_short_fails():
    time = np.arange(0, 2.1e-6, 0.5e-9)
    value = 0.55 - shaped(time, T0, 0.99, 297e-9)
    with pytest.raises(enc.MeasureError):
        channel_figures.pileup_error(time, value, T0, 2e-6, -1)
