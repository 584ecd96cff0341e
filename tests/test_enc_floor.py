# ==============================================================================
# test_enc_floor.py -- tests of the input-pair floor tool
# ==============================================================================
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import enc  # noqa: E402
import enc_floor  # noqa: E402

FREQUENCY = np.logspace(2, 9, 141)
CT = 25e-12
TP = 160e-9
SERIES = 1e-9
PARALLEL = 10e-15
PEAK = 4.0 ** 4 * math.exp(-4.0) / 24.0


def analytic_series(tp=TP):
    # integral of x^2/(1+x^2)^5 over f is 15/(1536 tau)
    tau = tp / 4.0
    return CT * SERIES * math.sqrt(15.0 / (1536.0 * tau)) / PEAK / enc.ELECTRON_CHARGE


def analytic_parallel(tp=TP):
    # integral of 1/(1+x^2)^5 over f, times tau^2, is 105 tau/1536
    tau = tp / 4.0
    return PARALLEL * math.sqrt(105.0 * tau / 1536.0) / PEAK / enc.ELECTRON_CHARGE


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_white_series_noise():
    assert enc_floor.enc_electrons(FREQUENCY, SERIES, 0.0, CT, TP) == pytest.approx(analytic_series(), rel=0.01)


def test_white_parallel_noise():
    assert enc_floor.enc_electrons(FREQUENCY, 0.0, PARALLEL, CT, TP) == pytest.approx(analytic_parallel(), rel=0.01)


def test_sources_add_in_quadrature():
    both = enc_floor.enc_electrons(FREQUENCY, SERIES, PARALLEL, CT, TP)
    assert both == pytest.approx(math.hypot(analytic_series(), analytic_parallel()), rel=0.01)


def test_peaking_time_moves_series_and_parallel_apart():
    longer = 2.0 * TP
    assert enc_floor.enc_electrons(FREQUENCY, SERIES, 0.0, CT, longer) == pytest.approx(
        analytic_series() / math.sqrt(2.0), rel=0.01)
    assert enc_floor.enc_electrons(FREQUENCY, 0.0, PARALLEL, CT, longer) == pytest.approx(
        analytic_parallel() * math.sqrt(2.0), rel=0.01)


def test_series_noise_follows_the_capacitance():
    assert enc_floor.enc_electrons(FREQUENCY, SERIES, 0.0, 2.0 * CT, TP) == pytest.approx(
        2.0 * analytic_series(), rel=0.01)


def test_input_capacitance_from_the_gate_current():
    frequency = np.logspace(6, 7, 11)
    current = -1j * 2.0 * math.pi * frequency * 4.2e-12 + 1e-9
    assert enc_floor.input_capacitance(frequency, current) == pytest.approx(4.2e-12, rel=1e-6)


def test_detector_resistance_drives_cdet_alone():
    case = ("A", "tt", "typ", 1.2, 27, "A", 18.5e-12, 0.5e-12, TP)
    parts = enc_floor.floor_parts(FREQUENCY, np.full_like(FREQUENCY, 0.0), 0.0, 4e-12, 1e99, case)
    density = math.sqrt(4.0 * enc_floor.BOLTZMANN * 300.15 * enc_floor.DETECTOR_OHM)
    expected = analytic_series() * (density / SERIES) * (18.5e-12 / CT)
    assert parts["detector"] == pytest.approx(expected, rel=0.01)
    assert parts["floor"] == pytest.approx(math.hypot(parts["detector"], parts["pair"], parts["rf"]), rel=1e-9)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_band_outside_the_sweep_fails():
    with pytest.raises(enc.MeasureError):
        enc_floor.enc_electrons(np.logspace(3, 8, 101), SERIES, 0.0, CT, TP)


def test_current_with_no_capacitive_part_fails():
    frequency = np.logspace(6, 7, 11)
    with pytest.raises(enc.MeasureError):
        enc_floor.input_capacitance(frequency, np.full(frequency.shape, 1e-6 + 0j))


def test_missing_printed_value_fails():
    with pytest.raises(enc.MeasureError):
        enc_floor.echoed("gate_current_a = 1e-9\n", "rf_unit_ohm")


def test_garbled_printed_value_fails():
    with pytest.raises(enc.MeasureError):
        enc_floor.echoed("rf_unit_ohm = 7.5e5x\n", "rf_unit_ohm")


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(enc.MeasureError):
        enc.read_noise(tmp_path / "input_noise.txt")
