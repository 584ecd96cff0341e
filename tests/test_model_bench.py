# ==============================================================================
# test_model_bench.py -- model parameter fit and agreement figure
# ==============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import enc          # noqa: E402
import model_bench  # noqa: E402

FREQUENCY = np.logspace(3, 9, 241)
S = 2j * math.pi * FREQUENCY

# Range-A blocks of about the channel's size
KNOWN = {
    "csa_gain_v_per_c":   -2.0e12,
    "csa_tau_feedback_s": 1.5e-6,
    "csa_tau_rise_s":     18e-9,
    "shaper1_gain":       0.14,
    "pz_tau_zero_s":      1.5e-6,
    "pz_tau_pole_s":      60e-9,
    "shaper1_tau_s":      10e-9,
    "biquad_gain":        2.3,
    "biquad_f0_hz":       7.5e6,
    "biquad_q":           0.5,
    "biquad_tau_s":       5e-9,
    "driver_gain":        2.0,
    "driver_tau_s":       50e-9,
    "driver_tau2_s":      15e-9,
}


def transfers(params):
    outputs = model_bench.cascade(S, params)
    return [outputs[name] for name in ("csa", "shaper", "biquad", "driver")]


def step_peak(params, times):
    response = model_bench.step_matrix(FREQUENCY, times) @ transfers(params)[3].real
    index = np.argmax(np.abs(response))
    return response[index], times[index]


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def test_step_matrix_gives_a_first_order_step():
    tau = 100e-9
    times = np.array([50e-9, 100e-9, 200e-9, 400e-9])
    response = model_bench.step_matrix(FREQUENCY, times) @ (2.0 / (1.0 + S * tau)).real
    assert response == pytest.approx(2.0 * (1.0 - np.exp(-times / tau)), rel=0.01)


def test_ac_peaking_of_a_cr_rc_pulse():
    # s*tau/(1+s*tau)^2 peaks at tau
    tau = 150e-9
    transfer = S * tau / (1.0 + S * tau) ** 3 * (1.0 + S * tau)
    assert model_bench.ac_peaking(FREQUENCY, transfer) == pytest.approx(tau, abs=5e-9)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def test_fit_recovers_the_pulse_of_known_blocks():
    params, errors = model_bench.fit_blocks(FREQUENCY, *transfers(KNOWN))
    times = np.arange(50e-9, 400e-9, 1e-9)
    peak, peaking = step_peak(params, times)
    known_peak, known_peaking = step_peak(KNOWN, times)
    assert peak == pytest.approx(known_peak, rel=0.002)
    assert peaking == pytest.approx(known_peaking, abs=2e-9)
    assert params["csa_gain_v_per_c"] == pytest.approx(KNOWN["csa_gain_v_per_c"], rel=0.02)
    assert params["csa_tau_feedback_s"] == pytest.approx(KNOWN["csa_tau_feedback_s"], rel=0.05)
    assert abs(errors["step_peak"]) < 0.2


def test_fit_follows_the_sign_of_the_csa():
    flipped = dict(KNOWN, csa_gain_v_per_c=-KNOWN["csa_gain_v_per_c"])
    params, _ = model_bench.fit_blocks(FREQUENCY, *transfers(flipped))
    assert params["csa_gain_v_per_c"] > 0.0
    assert params["shaper1_gain"] > 0.0


def test_fit_of_a_broken_transfer_fails():
    broken = transfers(KNOWN)
    broken[2] = broken[2].copy()
    broken[2][40] = np.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.fit_blocks(FREQUENCY, *broken)


# ------------------------------------------------------------------------------
# Swing and noise
# ------------------------------------------------------------------------------

def swing(current):
    # 0.3 V idle, clips 0.45 V above and 0.25 V below it
    linear = -current * 3e6
    return 0.3 + np.where(linear > 0, 0.45 * np.tanh(linear / 0.45), 0.25 * np.tanh(linear / 0.25))


def test_clip_levels_of_a_known_swing():
    current = np.linspace(-4e-6, 4e-6, 401)
    low, high = model_bench.clip_levels(current, swing(current))
    assert low == pytest.approx(-0.25, abs=0.002)
    assert high == pytest.approx(0.45, abs=0.002)
    low, high = model_bench.clip_levels(current[::-1], swing(current[::-1]))
    assert (low, high) == (pytest.approx(-0.25, abs=0.002), pytest.approx(0.45, abs=0.002))


def test_a_swing_that_never_clips_fails():
    current = np.linspace(-4e-6, 4e-6, 401)
    with pytest.raises(model_bench.BenchError):
        model_bench.clip_levels(current, 0.3 - current * 1e5)


def test_noise_split_of_known_densities():
    csa = transfers(KNOWN)[0]
    transimpedance = np.abs(csa) / (2.0 * math.pi * FREQUENCY * model_bench.CINJ)
    parallel, series = 7e-14, 2e-8
    density = np.sqrt((parallel * transimpedance) ** 2 + series ** 2)
    found = model_bench.noise_densities(FREQUENCY, density, FREQUENCY, csa)
    assert found[0] == pytest.approx(parallel, rel=0.03)
    assert found[1] == pytest.approx(series, rel=0.03)


def test_noise_split_fails_when_series_noise_is_hidden():
    csa = transfers(KNOWN)[0]
    transimpedance = np.abs(csa) / (2.0 * math.pi * FREQUENCY * model_bench.CINJ)
    with pytest.raises(model_bench.BenchError):
        model_bench.noise_densities(FREQUENCY, 7e-14 * transimpedance * 0.9, FREQUENCY, csa)


# ------------------------------------------------------------------------------
# Agreement figure
# ------------------------------------------------------------------------------

def test_peak_error_is_absolute_and_relative():
    assert model_bench.peak_error(0.98, 1.0) == pytest.approx(2.0)
    assert model_bench.peak_error(1.02, 1.0) == pytest.approx(2.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.peak_error(1.0, 0.0)


def test_worst_error_in_both_orders():
    assert model_bench.worst_error({"a": 1.2, "b": 2.5}) == ("b", 2.5)
    assert model_bench.worst_error({"a": 2.5, "b": 1.2}) == ("a", 2.5)
    with pytest.raises(model_bench.BenchError):
        model_bench.worst_error({})


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_missing_run_files_fail(tmp_path):
    with pytest.raises((enc.MeasureError, OSError)):
        model_bench.characterise("a", tmp_path)


def test_garbled_ac_file_fails(tmp_path):
    folder = tmp_path / "ac"
    folder.mkdir()
    lines = "".join(f"{f:.6e} 1.0 0.0\n" for f in FREQUENCY[:20])
    (folder / "csa.txt").write_text(lines + "1.0e9 garbage 0.0\n")
    with pytest.raises(enc.MeasureError):
        model_bench.characterise("a", tmp_path)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
    assert capsys.readouterr().out == ""
