# ==============================================================================
# test_model.py -- testbenches and behaviour of the real-number model
# ==============================================================================
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import enc  # noqa: E402
import run_model  # noqa: E402

CASES = ROOT / "tests" / "cases"
HIT_TIME = 200e-9
DURATION = 3.2e-6


def params(mode):
    return json.loads((CASES / f"model_params_{mode}.json").read_text())


def run_testbench(top, source_dir, workdir):
    simulation = workdir / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(simulation),
                               str(source_dir / "channel_model.sv"), str(source_dir / f"{top}.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)


def scipy_pulse(p, charge, time):
    """Continuous response of the same cascade to a charge at time zero.

    The reference is built stage by stage as zeros, poles and gain with time in
    microseconds, so its poles lie between 0.1 and 200 per us. The same cascade
    as one polynomial in seconds spans coefficients from 1e-68 to 1, and newer
    scipy releases turn that into an impulse response that is off by orders of
    magnitude.
    """
    us = 1e6
    tau = {name: p[name] * us for name in ("csa_tau_feedback_s", "csa_tau_rise_s", "pz_tau_zero_s",
                                          "pz_tau_pole_s", "shaper1_tau_s", "biquad_tau_s",
                                          "driver_tau_s", "driver_tau2_s")}
    w0 = 2 * np.pi * p["biquad_f0_hz"] / us
    q = p["biquad_q"]
    # Each stage as (zeros, poles, gain) in 1/us. A pole a (or zero) with a time
    # constant tau is at -1/tau, and the stage's gain is what keeps its DC gain.
    stages = [
        # CSA: csa_gain_v_per_c per coulomb, with its feedback decay
        ([], [-1 / tau["csa_tau_feedback_s"]], p["csa_gain_v_per_c"]),
        ([], [-1 / tau["csa_tau_rise_s"]], 1 / tau["csa_tau_rise_s"]),
        ([-1 / tau["pz_tau_zero_s"]], [-1 / tau["pz_tau_pole_s"]], tau["pz_tau_zero_s"] / tau["pz_tau_pole_s"]),
        ([], [-1 / tau["shaper1_tau_s"]], p["shaper1_gain"] / tau["shaper1_tau_s"]),
        ([], list(np.roots([1.0, w0 / q, w0**2])), p["biquad_gain"] * w0**2),
        ([], [-1 / tau["biquad_tau_s"]], 1 / tau["biquad_tau_s"]),
        ([], [-1 / tau["driver_tau_s"]], p["driver_gain"] / tau["driver_tau_s"]),
        ([], [-1 / tau["driver_tau2_s"]], 1 / tau["driver_tau2_s"]),
    ]
    zeros, poles, gain = [], [], 1.0
    for stage_zeros, stage_poles, stage_gain in stages:
        zeros += stage_zeros
        poles += stage_poles
        gain *= stage_gain
    # The first stage has the CSA's charge gain, so the response to a unit
    # charge at time zero is the impulse response itself, in volts.
    _, response = signal.impulse((zeros, poles, gain), T=time * us)
    return charge * response


def single_hit(p, charge, workdir, **options):
    return run_model.run(p, [(HIT_TIME, charge)], DURATION, workdir, **options)


# ------------------------------------------------------------------------------
# Testbenches
# ------------------------------------------------------------------------------
def test_channel_testbench_passes(tmp_path):
    result = run_testbench("tb_channel_model", ROOT / "model", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout.splitlines()


def test_reset_testbench_passes(tmp_path):
    result = run_testbench("tb_reset", ROOT / "model", tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout.splitlines()


def test_reset_testbench_catches_an_undriven_clip_flag(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "model", copy / "model")
    patch = ROOT / "tests" / "faults" / "model_clip_flag.patch"
    applied = subprocess.run(["git", "apply", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    result = run_testbench("tb_reset", copy / "model", tmp_path)
    assert result.returncode != 0
    assert "csa_clipped is unknown" in result.stdout
    assert "FAIL" in result.stdout.splitlines()


# ------------------------------------------------------------------------------
# Single hit against scipy
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("mode", ["a", "b"])
def test_single_hit_matches_the_continuous_cascade(mode, tmp_path):
    p = params(mode)
    charge = p["charge_full_scale_c"]
    time, value = single_hit(p, charge, tmp_path)
    sign = 1 if mode == "a" else -1
    model = enc.measure_pulse(time, value, HIT_TIME, sign)

    reference_time = np.arange(0.0, 1.5e-6, 0.05e-9)
    reference = sign * scipy_pulse(p, charge, reference_time)
    index = int(np.argmax(reference))
    peaking, peak = enc.refine_peak(reference_time, reference, index)

    assert model["baseline"] == pytest.approx(p["baseline_v"], abs=1e-9)
    assert model["peak"] == pytest.approx(peak, rel=0.01)
    assert model["peaking"] == pytest.approx(peaking, rel=0.01)


def test_sign_follows_the_charge(tmp_path):
    p = params("a")
    time, rising = single_hit(p, -50e-15, tmp_path)
    _, falling = single_hit(p, +50e-15, tmp_path)
    after = time > HIT_TIME
    assert np.max(rising[after] - p["baseline_v"]) > 0.4
    assert np.min(falling[after] - p["baseline_v"]) < -0.4
    assert np.max(rising[after] - p["baseline_v"]) > 20 * abs(np.min(rising[after] - p["baseline_v"]))


def test_double_charge_gives_double_amplitude(tmp_path):
    p = params("b")
    time, single = single_hit(p, 200e-15, tmp_path)
    _, double = single_hit(p, 400e-15, tmp_path)
    single = enc.measure_pulse(time, single, HIT_TIME, -1)
    double = enc.measure_pulse(time, double, HIT_TIME, -1)
    assert double["peak"] / single["peak"] == pytest.approx(2.0, rel=1e-6)
    assert double["peaking"] == pytest.approx(single["peaking"], abs=1e-12)


# ------------------------------------------------------------------------------
# CSA clip
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("charge, level", [(-1e-12, "csa_clip_high_v"), (+1e-12, "csa_clip_low_v")])
def test_clip_bounds_the_csa_state(charge, level, tmp_path):
    p = dict(params("a"), csa_tau_rise_s=0.0)
    record = run_model.simulate(p, [(HIT_TIME, charge)], 1e-6, tmp_path, probe=True)
    hit = int(round(HIT_TIME / 0.25e-9))
    assert record["csa"][hit] == pytest.approx(p[level], abs=1e-12)
    assert np.all(record["csa"] <= p["csa_clip_high_v"] + 1e-12)
    assert np.all(record["csa"] >= p["csa_clip_low_v"] - 1e-12)
    assert record["clipped"][hit] == 1
    assert np.count_nonzero(record["clipped"]) == 1
    assert record["clip_events"] == 1


def test_no_clip_below_the_levels(tmp_path):
    p = dict(params("a"), csa_tau_rise_s=0.0)
    record = run_model.simulate(p, [(HIT_TIME, -200e-15)], 1e-6, tmp_path, probe=True)
    hit = int(round(HIT_TIME / 0.25e-9))
    assert record["csa"][hit] == pytest.approx(-200e-15 * p["csa_gain_v_per_c"], rel=1e-9)
    assert record["clip_events"] == 0
    assert not np.any(record["clipped"])


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_same_seed_same_noise_and_other_seed_other_noise(tmp_path):
    p = params("a")
    _, first = run_model.run(p, [], 1e-6, tmp_path, seed=11, noise=True)
    _, again = run_model.run(p, [], 1e-6, tmp_path, seed=11, noise=True)
    _, other = run_model.run(p, [], 1e-6, tmp_path, seed=12, noise=True)
    _, quiet = run_model.run(p, [], 1e-6, tmp_path, seed=11, noise=False)
    assert np.array_equal(first, again)
    assert np.std(first) > 1e-4
    assert np.corrcoef(first[100:], other[100:])[0, 1] < 0.5
    assert np.all(quiet == p["baseline_v"])


def test_parallel_noise_rms_of_the_csa_state(tmp_path):
    # A short feedback time constant gives many correlation times in a quick run
    tau, density, dt = 20e-9, 1e-14, 1e-9
    p = dict(params("a"), csa_tau_feedback_s=tau, csa_tau_rise_s=0.0, noise_parallel_a_rthz=density,
             noise_series_v_rthz=0.0, csa_clip_low_v=-10.0, csa_clip_high_v=10.0)
    record = run_model.simulate(p, [], 100e-6, tmp_path, dt_s=dt, seed=3, noise=True, probe=True)
    expected = abs(p["csa_gain_v_per_c"]) * density * np.sqrt(tau / 4)
    assert np.sqrt(np.mean(record["csa"][200:] ** 2)) == pytest.approx(expected, rel=0.10)


def test_series_noise_rms_at_the_csa_output(tmp_path):
    density, dt = 2e-8, 0.25e-9
    p = dict(params("a"), noise_parallel_a_rthz=0.0, noise_series_v_rthz=density)
    record = run_model.simulate(p, [], 5e-6, tmp_path, dt_s=dt, seed=5, noise=True, probe=True)
    expected = density / np.sqrt(2 * dt)
    assert np.std(record["csa"]) == pytest.approx(expected, rel=0.05)
    assert abs(np.mean(record["csa"])) < 0.05 * expected
