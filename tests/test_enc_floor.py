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


# ------------------------------------------------------------------------------
# Sinks, loads and the channel's inputs
# ------------------------------------------------------------------------------

def test_sinks_and_loads_add_in_quadrature():
    case = ("A", "tt", "typ", 1.2, 27, "A", 18.5e-12, 0.5e-12, TP)
    bare = enc_floor.floor_parts(FREQUENCY, SERIES, 0.0, 4e-12, 1e99, case)
    full = enc_floor.floor_parts(FREQUENCY, SERIES, 0.0, 4e-12, 1e99, case, 0.5 * SERIES, 0.25 * SERIES)
    assert full["sinks"] == pytest.approx(0.5 * bare["pair"], rel=1e-9)
    assert full["loads"] == pytest.approx(0.25 * bare["pair"], rel=1e-9)
    assert full["floor"] == pytest.approx(math.hypot(bare["floor"], full["sinks"], full["loads"]), rel=1e-9)


def raw_vectors(gain=4.0):
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xmin.nsg13_lv_pmos",
             "onoise_n.xmin.nsg13_lv_pmos_flicker", "onoise_n.xmref.nsg13_lv_pmos",
             "onoise_n.xmsx.nsg13_lv_nmos", "onoise_rsx", "onoise_rsx_thermal", "onoise_n.xmlx.nsg13_lv_pmos"]
    frequency = np.logspace(2, 9, 15)
    pair, sink, resistor, load = 3e-9, 2e-9, 1e-9, 1.5e-9
    output = math.sqrt(2 * pair ** 2 + sink ** 2 + resistor ** 2 + load ** 2)
    columns = [frequency, np.full(15, output / gain), np.full(15, output), np.full(15, pair),
               np.full(15, 0.5 * pair), np.full(15, pair), np.full(15, sink), np.full(15, resistor),
               np.full(15, resistor), np.full(15, load)]
    return names, np.column_stack(columns)


def test_device_groups_are_referred_to_the_input():
    densities = enc_floor.group_densities(*raw_vectors())
    assert densities["pair"][0] == pytest.approx(math.sqrt(2) * 3e-9 / 4.0, rel=1e-9)
    assert densities["sinks"][0] == pytest.approx(math.sqrt(5) * 1e-9 / 4.0, rel=1e-9)
    assert densities["loads"][0] == pytest.approx(1.5e-9 / 4.0, rel=1e-9)


def test_device_groups_short_of_the_total_fail():
    names, values = raw_vectors()
    values[:, names.index("onoise_n.xmsx.nsg13_lv_nmos")] = 0.0
    with pytest.raises(enc.MeasureError):
        enc_floor.group_densities(names, values)


def test_raw_without_input_noise_fails():
    names, values = raw_vectors()
    names[1] = "inoise_other"
    with pytest.raises(enc.MeasureError):
        enc_floor.group_densities(names, values)


def peaking_file(tmp_path, skip=None):
    lines = ["row,where,value,unit,netlist"]
    for corner, *_ in enc_floor.CORNERS:
        for temp in enc_floor.TEMPS:
            lines.append(f"peaking_a,{corner} temp={temp}.0,{150 + temp / 10},ns,schematic")
            lines.append(f"peaking_b,{corner} temp={temp}.0,{280 + temp / 10},ns,schematic")
    lines = [line for line in lines if line != skip]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines + ["undershoot_a,tt,0.8,%,schematic"]) + "\n")
    return path


def test_peaking_times_by_range_corner_and_temperature(tmp_path):
    times = enc_floor.read_peaking(peaking_file(tmp_path))
    assert times[("A", "fast_hot_low", 85)] == pytest.approx(158.5e-9)
    assert times[("B", "tt", 27)] == pytest.approx(282.7e-9)


def test_missing_peaking_time_fails(tmp_path):
    with pytest.raises(enc.MeasureError):
        enc_floor.read_peaking(peaking_file(tmp_path, skip="peaking_b,slow_cold temp=85.0,288.5,ns,schematic"))


def test_garbled_peaking_time_fails(tmp_path):
    path = peaking_file(tmp_path)
    path.write_text(path.read_text().replace("158.5", "15x.5"))
    with pytest.raises(enc.MeasureError):
        enc_floor.read_peaking(path)


def operating(load_margin=0.09):
    point = {"sink_drop_v": 0.2, "sink_margin_v": 0.08, "sink_current_a": 1.15e-3,
             "load_margin_v": load_margin, "load_current_a": 0.25e-3}
    return {("tt", 27): dict(point, sink_margin_v=0.0), ("fast_hot_low", 85): point}


def test_degeneration_takes_the_margin_at_the_lowest_supply():
    sink, load = enc_floor.degeneration(operating())
    assert sink == pytest.approx(0.23 / 1.15e-3)
    assert load == pytest.approx(0.04 / 0.25e-3)


def test_degeneration_with_no_headroom_fails():
    with pytest.raises(enc.MeasureError):
        enc_floor.degeneration(operating(load_margin=0.03))
