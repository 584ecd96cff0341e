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


# ------------------------------------------------------------------------------
# Noise breakdown
# ------------------------------------------------------------------------------
def write_raw(path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{number:.15e}" for number in row[1:]]
    path.write_text("\n".join(lines) + "\n")


NAMES = ["frequency", "inoise_spectrum", "onoise_n.xchannel.xcsa.xcore.xmin.nsg13_lv_pmos",
         "onoise_n.xchannel.xcsa.xcore.xmin.nsg13_lv_pmos_flicker", "onoise_n.xchannel.xbiquad.xraa.nr1",
         "onoise_n.xchannel.xbiquad.xraa.nr1_body thermal noise", "onoise_r.xdetector.rseries",
         "onoise_r.xdetector.rseries_thermal", "onoise_spectrum"]


def noise_rows(core, biquad, detector, total_scale=1.0):
    frequency = np.logspace(3, 8, 51)
    total = total_scale * np.sqrt(core**2 + biquad**2 + detector**2)
    return [[f, 0, core, core, biquad, biquad, detector, detector, total] for f in frequency]


@pytest.mark.parametrize("core, biquad", [(3e-7, 1e-7), (1e-7, 3e-7)])
def test_breakdown_shares(tmp_path, core, biquad):
    write_raw(tmp_path / "spec.raw", NAMES, noise_rows(core, biquad, 2e-7))
    shares, total, core_groups = channel_figures.noise_shares(*channel_figures.read_ascii_raw(tmp_path / "spec.raw"))
    band = 1e8 - 1e3
    assert core_groups["pair"] == pytest.approx(core**2 * band, rel=1e-6)
    assert core_groups["booster"] == 0.0
    assert shares["csa_core"] == pytest.approx(core**2 * band, rel=1e-6)
    assert shares["biquad"] == pytest.approx(biquad**2 * band, rel=1e-6)
    assert shares["detector"] == pytest.approx(4e-14 * band, rel=1e-6)
    assert sum(shares.values()) == pytest.approx(total, rel=1e-6)


CORE_NAMES = ["frequency", "onoise_n.xchannel.xcsa.xcore.xmin.nsg13_lv_pmos",
              "onoise_n.xchannel.xcsa.xcore.xmax2.nsg13_lv_pmos", "onoise_r.xchannel.xcsa.xcore.xrsx.nr1",
              "onoise_n.xchannel.xcsa.xcore.x17.nsg13_lv_nmos", "onoise_spectrum"]


@pytest.mark.parametrize("pair, booster", [(3e-7, 1e-7), (1e-7, 3e-7)])
def test_core_groups_by_schematic_name(tmp_path, pair, booster):
    frequency = np.logspace(3, 8, 51)
    sink, unnamed = 2e-7, 0.5e-7
    total = np.sqrt(pair**2 + booster**2 + sink**2 + unnamed**2)
    write_raw(tmp_path / "spec.raw", CORE_NAMES, [[f, pair, booster, sink, unnamed, total] for f in frequency])
    shares, _, core_groups = channel_figures.noise_shares(*channel_figures.read_ascii_raw(tmp_path / "spec.raw"))
    band = 1e8 - 1e3
    assert core_groups["pair"] == pytest.approx(pair**2 * band, rel=1e-6)
    assert core_groups["booster"] == pytest.approx(booster**2 * band, rel=1e-6)
    assert core_groups["sinks"] == pytest.approx(sink**2 * band, rel=1e-6)
    assert core_groups["other"] == pytest.approx(unnamed**2 * band, rel=1e-6)
    assert sum(core_groups.values()) == pytest.approx(shares["csa_core"], rel=1e-9)


def test_breakdown_in_electrons(tmp_path, capsys):
    write_raw(tmp_path / "spec.raw", NAMES, noise_rows(3e-7, 1e-7, 2e-7))
    time = np.arange(0, 1.2e-6, 0.25e-9)
    write(tmp_path / "pulse.txt", time, shaped(time, T0, 0.0624, 158e-9))
    assert channel_figures.main(["breakdown", "--raw", str(tmp_path / "spec.raw"), "--pulse", str(tmp_path / "pulse.txt"),
                                 "--t0", str(T0), "--charge", "10e-15", "--sign", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    volts_per_electron = 0.0624 / (10e-15 / enc.ELECTRON_CHARGE)
    expected = 3e-7 * np.sqrt(1e8 - 1e3) / volts_per_electron
    assert float(printed["enc_csa_core_e"]) == pytest.approx(expected, rel=1e-3)


def test_breakdown_that_does_not_add_up_fails(tmp_path):
    write_raw(tmp_path / "spec.raw", NAMES, noise_rows(3e-7, 1e-7, 2e-7, total_scale=2.0))
    time = np.arange(0, 1.2e-6, 0.25e-9)
    write(tmp_path / "pulse.txt", time, shaped(time, T0, 0.0624, 158e-9))
    assert channel_figures.main(["breakdown", "--raw", str(tmp_path / "spec.raw"), "--pulse", str(tmp_path / "pulse.txt"),
                                 "--t0", str(T0), "--charge", "10e-15", "--sign", "1"]) == 1


def test_truncated_raw_fails(tmp_path):
    write_raw(tmp_path / "spec.raw", NAMES, noise_rows(3e-7, 1e-7, 2e-7))
    text = (tmp_path / "spec.raw").read_text()
    (tmp_path / "spec.raw").write_text(text[: len(text) // 2])
    with pytest.raises(enc.MeasureError):
        channel_figures.read_ascii_raw(tmp_path / "spec.raw")


def test_raw_without_output_noise_fails(tmp_path):
    write_raw(tmp_path / "spec.raw", NAMES[:-1], [row[:-1] for row in noise_rows(3e-7, 1e-7, 2e-7)])
    with pytest.raises(enc.MeasureError):
        channel_figures.noise_shares(*channel_figures.read_ascii_raw(tmp_path / "spec.raw"))


# ------------------------------------------------------------------------------
# SAR window in every mode
# ------------------------------------------------------------------------------
def window_pulse(sign, amplitude=0.99, baseline=None):
    time = np.arange(0, 3.2e-6, 0.5e-9)
    rest = -0.504 * sign if baseline is None else baseline
    return time, rest + sign * shaped(time, T0, amplitude, 160e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_margin_of_a_known_pulse(sign):
    margin = channel_figures.window_margin(*window_pulse(sign), T0, sign)
    assert margin == pytest.approx(0.6 - 0.504, abs=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_margin_sees_the_far_edge(sign):
    margin = channel_figures.window_margin(*window_pulse(sign, amplitude=1.2), T0, sign)
    assert margin == pytest.approx(0.6 - (1.2 - 0.504), abs=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_window_pulse_of_wrong_sign_fails(sign):
    time, value = window_pulse(sign)
    with pytest.raises(enc.MeasureError):
        channel_figures.window_margin(time, value, T0, -sign)


def write_window(directory, margins):
    for name, sign in channel_figures.COMBINATIONS.items():
        baseline = -sign * (0.6 - margins.get(name, 0.096))
        write(directory / f"window_{name}.txt", *window_pulse(sign, amplitude=0.5, baseline=baseline))


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)


@pytest.mark.parametrize("order", [("a_pos", "b_neg"), ("b_neg", "a_pos")])
def test_window_counts_and_picks_the_least(tmp_path, capsys, order):
    write_window(tmp_path, {order[0]: 0.02, order[1]: -0.012})
    assert channel_figures.main(["window", "--dir", str(tmp_path), "--t0", str(T0)]) == 0
    printed = printed_figures(capsys)
    assert float(printed["combinations_ok"]) == 3
    assert float(printed["window_margin_mv"]) == pytest.approx(-12, abs=0.01)
    assert float(printed[f"window_{order[0]}_margin_mv"]) == pytest.approx(20, abs=0.01)


def test_window_all_inside(tmp_path, capsys):
    write_window(tmp_path, {})
    assert channel_figures.main(["window", "--dir", str(tmp_path), "--t0", str(T0)]) == 0
    printed = printed_figures(capsys)
    assert float(printed["combinations_ok"]) == 4
    assert float(printed["window_margin_mv"]) == pytest.approx(96, abs=0.01)


def test_window_missing_mode_fails(tmp_path, capsys):
    write_window(tmp_path, {})
    (tmp_path / "window_b_neg.txt").unlink()
    assert channel_figures.main(["window", "--dir", str(tmp_path), "--t0", str(T0)]) == 1
    assert " = " not in capsys.readouterr().out


def test_window_garbled_mode_fails(tmp_path, capsys):
    write_window(tmp_path, {})
    (tmp_path / "window_a_pos.txt").write_text("time value\n1e-9 oops\n")
    assert channel_figures.main(["window", "--dir", str(tmp_path), "--t0", str(T0)]) == 1
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Delay of each block
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("sign", [1, -1])
def test_edge_time_of_a_ramp(sign):
    time = np.arange(0, 2e-6, 0.1e-9)
    value = 0.4 + sign * 0.2 * np.clip((time - T0 - 10e-9) / 50e-9, 0, 1)
    assert channel_figures.edge_time(time, value, T0) == pytest.approx(35e-9, rel=0.01)
    assert channel_figures.rise_time(time, value, T0) == pytest.approx(40e-9, rel=0.01)


def test_edge_time_ignores_a_slow_tail():
    time = np.arange(0, 5e-6, 0.25e-9)
    value = shaped(time, T0, 1.0, 150e-9) + 0.01 * (time > T0 + 1e-6)
    assert channel_figures.edge_time(time, value, T0) == pytest.approx(
        channel_figures.edge_time(time, shaped(time, T0, 1.0, 150e-9), T0), rel=1e-6)


def test_edge_of_a_pulse_before_t0_fails():
    time = np.arange(0, 2e-6, 0.25e-9)
    value = shaped(time, T0 - 100e-9, 1.0, 150e-9)
    with pytest.raises(enc.MeasureError):
        channel_figures.edge_time(time, value, T0)


# x^3 e^-x reaches half its peak (x = 3) at x = 1.3941
HALF_HEIGHT_X = 1.39414


def write_delay(directory, edges):
    time = np.arange(0, 5e-6, 0.25e-9)
    write(directory / "delay_b_csa.txt", time, 0.4 + 0.2 * np.clip((time - T0) / (2 * edges[0]), 0, 1))
    for stage, edge in zip(channel_figures.STAGES[1:], edges[1:]):
        peaking = 3 * edge / HALF_HEIGHT_X
        write(directory / f"delay_b_{stage}.txt", time, -0.5 - shaped(time, T0, 1.0, peaking))


@pytest.mark.parametrize("edges", [(10e-9, 60e-9, 150e-9, 190e-9), (10e-9, 110e-9, 150e-9, 170e-9)])
def test_delay_of_each_block(tmp_path, capsys, edges):
    write_delay(tmp_path, edges)
    assert channel_figures.main(["delay", "--dir", str(tmp_path), "--mode", "b", "--t0", str(T0)]) == 0
    printed = printed_figures(capsys)
    assert float(printed["b_csa_delay_ns"]) == pytest.approx(edges[0] * 1e9, rel=0.02)
    assert float(printed["b_csa_rise_ns"]) == pytest.approx(edges[0] * 1.6e9, rel=0.02)
    for stage, earlier, later in zip(channel_figures.STAGES[1:], edges, edges[1:]):
        assert float(printed[f"b_{stage}_delay_ns"]) == pytest.approx((later - earlier) * 1e9, abs=0.3)
    assert float(printed["b_peaking_ns"]) == pytest.approx(3 * edges[3] / HALF_HEIGHT_X * 1e9, rel=0.005)


def test_delay_with_a_missing_node_fails(tmp_path, capsys):
    write_delay(tmp_path, (10e-9, 60e-9, 150e-9, 190e-9))
    (tmp_path / "delay_b_biquad.txt").unlink()
    assert channel_figures.main(["delay", "--dir", str(tmp_path), "--mode", "b", "--t0", str(T0)]) == 1
    assert " = " not in capsys.readouterr().out
