# ==============================================================================
# test_model_sweeps.py -- linearity and pile-up measures of the model records
# ==============================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_sweeps  # noqa: E402

PEAKING = 300e-9
FULL_SCALE = 500e-15


def shaped(time, hit_time, amplitude):
    """CR-RC^4 pulse peaking exactly at hit_time + PEAKING."""
    x = np.clip((time - hit_time) / (PEAKING / 4), 0, None)
    return amplitude * x**4 * np.exp(4 - x) / 256


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_a_straight_line_has_no_nonlinearity():
    charges = FULL_SCALE * np.arange(1, 61) / 30
    figures = model_sweeps.linearity_figures(charges, 2e12 * charges, FULL_SCALE)
    assert figures["slope"] == pytest.approx(2e12, rel=1e-12)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["leaves_line_charge"] is None


def test_a_bow_gives_its_known_nonlinearity():
    # a = q - q^2/FS * 0.03 has the best line through zero with slope
    # 1 - 0.03 * sum(q^3)/sum(q^2)/FS over the points up to full scale.
    charges = np.arange(1, 31) / 30
    amplitudes = charges - 0.03 * charges**2
    figures = model_sweeps.linearity_figures(charges, amplitudes, 1.0)
    slope = 1 - 0.03 * np.sum(charges**3) / np.sum(charges**2)
    deviation = amplitudes - slope * charges
    worst = deviation[np.argmax(np.abs(deviation))]
    assert figures["slope"] == pytest.approx(slope, rel=1e-12)
    assert figures["inl_pct"] == pytest.approx(100 * worst / slope, rel=1e-9)
    assert figures["inl_pct"] < 0


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_deviation_is_the_largest_either_way(sign):
    charges = np.arange(1, 11) / 10
    amplitudes = charges.copy()
    amplitudes[2] += sign * 0.004
    amplitudes[6] -= sign * 0.010
    figures = model_sweeps.linearity_figures(charges, amplitudes, 1.0)
    assert figures["inl_charge"] == pytest.approx(0.7)
    assert np.sign(figures["inl_pct"]) == -sign


def test_clip_is_where_the_output_leaves_the_line():
    charges = FULL_SCALE * np.arange(1, 76) / 30
    amplitudes = np.minimum(2e12 * charges, 2e12 * 2.2 * FULL_SCALE)
    figures = model_sweeps.linearity_figures(charges, amplitudes, FULL_SCALE)
    # 2.2 FS is still on the line, 2.2333 FS is 1.5 % under it
    assert figures["leaves_line_charge"] == pytest.approx(FULL_SCALE * 67 / 30)
    assert figures["leaves_line_pct"] == pytest.approx(100 * (2.2 / (67 / 30) - 1))
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-9)


def test_peak_amplitudes_of_separate_pulses():
    time = np.arange(0, 60e-6, 1e-9)
    hits = [2e-6, 22e-6, 42e-6]
    value = 0.5 - sum(shaped(time, hit, amplitude) for hit, amplitude in zip(hits, [0.1, 0.4, 0.9]))
    assert model_sweeps.pulse_sign(time, value, hits[0]) == -1
    amplitudes = model_sweeps.peak_amplitudes(time, value, hits, -1)
    assert amplitudes == pytest.approx([0.1, 0.4, 0.9], rel=1e-5)


def test_linearity_inputs_that_fail():
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity_figures([1.0, 2.0], [1.0, 2.0], 2.0)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity_figures([1.0, 2.0, 3.0], [1.0, np.nan, 3.0], 3.0)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.linearity_figures([1.0, 2.0, 3.0], [-1.0, -2.0, -3.0], 3.0)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.peak_amplitudes(np.arange(0, 1e-6, 1e-9), np.zeros(1000), [2e-6], 1)


# ------------------------------------------------------------------------------
# Pile-up
# ------------------------------------------------------------------------------
def pileup_record(hits, charges, amplitude_per_charge, sign=-1, baseline=0.5):
    time = np.arange(0, 40e-6, 1e-9)
    value = baseline + sign * sum(shaped(time, hit, amplitude_per_charge * charge)
                                  for hit, charge in zip(hits, charges))
    return time, value


def test_isolated_hits_have_no_error():
    hits, charges = [2e-6, 12e-6, 22e-6], [100e-15, 500e-15, 250e-15]
    time, value = pileup_record(hits, charges, 2e12)
    errors = model_sweeps.pileup_errors(time, value, hits, charges, 0.5, -1, PEAKING, FULL_SCALE, 1.0)
    assert errors == pytest.approx([0, 0, 0], abs=1e-6)


def test_a_close_second_hit_carries_the_tail_of_the_first():
    hits, charges = [2e-6, 2.5e-6], [500e-15, 250e-15]
    time, value = pileup_record(hits, charges, 2e12, sign=+1, baseline=-0.5)
    errors = model_sweeps.pileup_errors(time, value, hits, charges, -0.5, +1, PEAKING, FULL_SCALE, 1.0)
    tail_at_second = shaped(np.array([2.5e-6 + PEAKING]), 2e-6, 1.0)[0]
    rise_at_first = shaped(np.array([2e-6 + PEAKING]), 2.5e-6, 0.5)[0]
    assert errors[0] == pytest.approx(100 * rise_at_first, abs=1e-6)
    assert errors[1] == pytest.approx(100 * tail_at_second, rel=1e-4)
    assert errors[1] > 1.0


def test_wrong_sign_doubles_the_error_rather_than_hiding_it():
    hits, charges = [2e-6], [500e-15]
    time, value = pileup_record(hits, charges, 2e12, sign=-1)
    errors = model_sweeps.pileup_errors(time, value, hits, charges, 0.5, +1, PEAKING, FULL_SCALE, 1.0)
    assert errors[0] == pytest.approx(-200.0, rel=1e-4)


@pytest.mark.parametrize("errors, worst", [([0.2, -1.5, 0.9], -1.5), ([1.5, -0.2, 0.9], 1.5),
                                           ([-0.9, 0.3, 1.2], 1.2), ([1.2, 0.3, -0.9], 1.2)])
def test_worst_error_is_the_largest_either_way(errors, worst):
    figures = model_sweeps.pileup_figures(errors, 1e-3, 0)
    assert figures["worst_pct"] == worst


def test_pileup_figures_of_known_errors():
    errors = [0.5, -1.5, 2.0, 0.0]
    figures = model_sweeps.pileup_figures(errors, 100e-6, 3)
    assert figures["hits"] == 4
    assert figures["rate_khz"] == pytest.approx(40.0)
    assert figures["rms_pct"] == pytest.approx(np.sqrt((0.25 + 2.25 + 4.0) / 4))
    assert figures["over_limit_share"] == pytest.approx(0.5)
    assert figures["clip_events"] == 3


def test_poisson_hits_have_the_stated_rate_and_charges():
    times, charges = model_sweeps.poisson_hits(1, 50e3, 20e-3, 500e-15, 1e-9)
    again, _ = model_sweeps.poisson_hits(1, 50e3, 20e-3, 500e-15, 1e-9)
    assert np.array_equal(times, again)
    assert len(times) == pytest.approx(1000, rel=0.1)
    assert np.all(np.diff(times) >= 0)
    assert np.allclose(times / 1e-9, np.round(times / 1e-9))
    assert charges.min() >= 0.05 * 500e-15 and charges.max() <= 500e-15
    gaps = np.diff(times)
    assert np.mean(gaps) == pytest.approx(20e-6, rel=0.1)
    assert np.std(gaps) == pytest.approx(np.mean(gaps), rel=0.15)


def test_pileup_inputs_that_fail():
    time = np.arange(0, 10e-6, 1e-9)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.pileup_errors(time, np.zeros_like(time), [9.9e-6], [1e-13], 0, 1, PEAKING, FULL_SCALE, 1.0)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.pileup_errors(time, np.zeros_like(time), [], [], 0, 1, PEAKING, FULL_SCALE, 1.0)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.pileup_figures([0.1, np.nan], 1e-3, 0)
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.pileup_figures([], 1e-3, 0)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_parameter_files_that_fail(tmp_path):
    good = json.loads((ROOT / "tests" / "cases" / "model_params_b.json").read_text())
    assert model_sweeps.load_params(ROOT / "tests" / "cases" / "model_params_b.json", "b")["mode"] == "b"
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.load_params(tmp_path / "none.json", "b")
    path = tmp_path / "garbled.json"
    path.write_text('{"mode": "b", ')
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.load_params(path, "b")
    path.write_text(json.dumps({key: value for key, value in good.items() if key != "charge_full_scale_c"}))
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.load_params(path, "b")
    path.write_text(json.dumps(dict(good, mode="a")))
    with pytest.raises(model_sweeps.SweepError):
        model_sweeps.load_params(path, "b")


def test_command_line_fails_on_missing_parameters(tmp_path):
    status = model_sweeps.main(["pileup", "--params", str(tmp_path / "none.json"), "--workdir", str(tmp_path),
                                "--out", str(tmp_path / "pileup.md"), "--png", str(tmp_path / "pileup.png")])
    assert status == 1
    assert not (tmp_path / "pileup.md").exists()
