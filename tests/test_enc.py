# ==============================================================================
# test_enc.py -- tests of the ENC and pulse-shape tool
# ==============================================================================
import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import enc  # noqa: E402

TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "enc.py")

TAU = 40e-9
GAIN = 100.0
T0 = 200e-9
CHARGE = -10e-15
STEP = CHARGE / 1e-12
SERIES = 20e-9
PARALLEL = 5e-9
CR_RC4_PEAK = 4.0 ** 4 * math.exp(-4.0) / 24.0


# ------------------------------------------------------------------------------
# Analytic CR-RC^4 case
# ------------------------------------------------------------------------------
# H(s) = -GAIN s tau / (1 + s tau)^5 per volt of injection step, so a negative
# charge gives a rising pulse. The output noise is a white source through the
# same shaper plus one through its low-pass part alone.

def shaper(frequency):
    s_tau = 2j * math.pi * frequency * TAU
    return s_tau / (1.0 + s_tau) ** 5, 1.0 / (1.0 + s_tau) ** 5


def noise_density(frequency):
    band, low = shaper(frequency)
    return np.sqrt((SERIES * abs(band)) ** 2 + (PARALLEL * abs(low)) ** 2)


def exact_noise_power():
    # integral of x^2/(1+x^2)^5 is 15 pi/768, of 1/(1+x^2)^5 is 105 pi/768
    return (SERIES ** 2 * 15.0 + PARALLEL ** 2 * 105.0) / (1536.0 * TAU)


def pulse_shape(time, t0=T0, tau=TAU):
    x = np.clip((time - t0) / tau, 0.0, None)
    return x ** 4 * np.exp(-x) / 24.0


def exact_enc(gain=GAIN):
    electrons = abs(CHARGE) / enc.ELECTRON_CHARGE
    return math.sqrt(exact_noise_power()) * electrons / (abs(STEP) * gain * CR_RC4_PEAK)


def log_grid(fmin, fmax, per_decade):
    count = int(round(math.log10(fmax / fmin) * per_decade)) + 1
    return np.logspace(math.log10(fmin), math.log10(fmax), count)


def write_rows(path, *columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")
    return str(path)


def write_noise(folder, per_decade=20):
    frequency = log_grid(100.0, 1e9, per_decade)
    return write_rows(folder / "noise.txt", frequency, noise_density(frequency))


def write_ac(folder, gain=GAIN, per_decade=20):
    frequency = log_grid(100.0, 1e9, per_decade)
    transfer = -gain * shaper(frequency)[0]
    return write_rows(folder / "ac.txt", frequency, transfer.real, transfer.imag)


def write_pulse(folder, amplitude, baseline=-0.55, name="pulse.txt", extra=None):
    time = np.arange(0.0, 2.2e-6, 0.25e-9)
    value = baseline + amplitude * pulse_shape(time)
    if extra is not None:
        value = value + extra(time)
    return write_rows(folder / name, time, value)


def run_tool(*arguments):
    return subprocess.run([sys.executable, TOOL, *arguments],
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def enc_arguments(noise, ac, pulse, fmin="100", fmax="1g", charge="-10f"):
    return ["enc", "--noise", noise, "--ac", ac, "--pulse", pulse, "--t0", "200n",
            f"--charge={charge}", "--fmin", fmin, "--fmax", fmax]


@pytest.fixture
def files(tmp_path):
    return (write_noise(tmp_path), write_ac(tmp_path),
            write_pulse(tmp_path, -STEP * GAIN))


# ------------------------------------------------------------------------------
# Integral and step response
# ------------------------------------------------------------------------------

def test_noise_integral_matches_analytic():
    frequency = log_grid(100.0, 1e9, 20)
    power = enc.integrate_power(frequency, noise_density(frequency), 100.0, 1e9)
    assert power == pytest.approx(exact_noise_power(), rel=0.01)


def test_noise_integral_of_white_band_between_grid_points():
    frequency = log_grid(1.0, 1e6, 10)
    density = np.full(len(frequency), 3e-9)
    power = enc.integrate_power(frequency, density, 12.3, 4.56e5)
    assert power == pytest.approx(9e-18 * (4.56e5 - 12.3), rel=1e-9)


def test_step_response_matches_analytic():
    frequency = log_grid(100.0, 1e9, 20)
    times = np.linspace(1e-9, 1e-6, 200)
    response = enc.step_response(frequency, -GAIN * shaper(frequency)[0], times)
    expected = -GAIN * pulse_shape(times, t0=0.0)
    assert np.max(np.abs(response - expected)) < 0.005 * GAIN * CR_RC4_PEAK


# ------------------------------------------------------------------------------
# ENC
# ------------------------------------------------------------------------------

def test_enc_of_analytic_case(files):
    result = run_tool(*enc_arguments(*files))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["enc_e"] == pytest.approx(exact_enc(), rel=0.01)
    assert values["peak_mv"] == pytest.approx(abs(STEP) * GAIN * CR_RC4_PEAK * 1e3, rel=0.01)
    assert 0.0 <= values["gain_check_pct"] < 1.0


def test_enc_of_positive_charge(tmp_path):
    noise = write_noise(tmp_path)
    ac = write_ac(tmp_path)
    pulse = write_pulse(tmp_path, STEP * GAIN, baseline=0.55)
    result = run_tool(*enc_arguments(noise, ac, pulse, charge="10f"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["enc_e"] == pytest.approx(exact_enc(), rel=0.01)


@pytest.mark.parametrize("scale", [0.5, 0.97, 1.03, 2.0])
def test_gain_mismatch_is_an_error(tmp_path, scale):
    noise = write_noise(tmp_path)
    ac = write_ac(tmp_path)
    pulse = write_pulse(tmp_path, -STEP * GAIN * scale)
    result = run_tool(*enc_arguments(noise, ac, pulse))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "differ" in result.stderr


@pytest.mark.parametrize("scale", [0.99, 1.01])
def test_gain_within_tolerance_passes(tmp_path, scale):
    noise = write_noise(tmp_path)
    ac = write_ac(tmp_path)
    pulse = write_pulse(tmp_path, -STEP * GAIN * scale)
    result = run_tool(*enc_arguments(noise, ac, pulse))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_check_pct"] == pytest.approx(1.0, abs=0.3)
    assert values["enc_e"] == pytest.approx(exact_enc() / scale, rel=0.01)


def test_pulse_of_wrong_sign_is_an_error(tmp_path):
    noise = write_noise(tmp_path)
    ac = write_ac(tmp_path)
    pulse = write_pulse(tmp_path, STEP * GAIN)
    result = run_tool(*enc_arguments(noise, ac, pulse))
    assert result.returncode != 0
    assert result.stdout == ""


def test_exchanged_limits_are_an_error(files):
    result = run_tool(*enc_arguments(*files, fmin="1g", fmax="100"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "below" in result.stderr


@pytest.mark.parametrize("fmin, fmax", [("10", "1g"), ("100", "2g")])
def test_limits_outside_the_file_are_an_error(files, fmin, fmax):
    result = run_tool(*enc_arguments(*files, fmin=fmin, fmax=fmax))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_noise_file_fails(tmp_path, files):
    _, ac, pulse = files
    result = run_tool(*enc_arguments(str(tmp_path / "absent.txt"), ac, pulse))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise file" in result.stderr


def test_truncated_noise_file_fails(files):
    noise, ac, pulse = files
    with open(noise) as handle:
        text = handle.read()
    with open(noise, "w") as handle:
        handle.write(text[:len(text) // 2])
    result = run_tool(*enc_arguments(noise, ac, pulse))
    assert result.returncode != 0
    assert result.stdout == ""


GARBLED = {
    "short last line": lambda lines: lines[:-1] + [lines[-1].split()[0] + "\n"],
    "not a number": lambda lines: lines[:5] + [" 1.0e+04  abc \n"] + lines[6:],
    "not finite": lambda lines: lines[:5] + [lines[5].split()[0] + "  nan \n"] + lines[6:],
    "too few rows": lambda lines: lines[:5],
    "frequency not increasing": lambda lines: lines[:5] + [lines[6], lines[5]] + lines[7:],
    "extra column": lambda lines: lines[:5] + [lines[5].rstrip() + " 1.0 \n"] + lines[6:],
    "empty": lambda lines: [],
}


@pytest.mark.parametrize("damage", sorted(GARBLED))
def test_garbled_noise_file_fails(files, damage):
    noise, ac, pulse = files
    with open(noise) as handle:
        lines = handle.readlines()
    with open(noise, "w") as handle:
        handle.writelines(GARBLED[damage](lines))
    result = run_tool(*enc_arguments(noise, ac, pulse))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr


def test_garbled_ac_file_fails(files):
    noise, ac, pulse = files
    with open(ac) as handle:
        lines = handle.readlines()
    with open(ac, "w") as handle:
        handle.writelines([" ".join(line.split()[:2]) + "\n" for line in lines])
    result = run_tool(*enc_arguments(noise, ac, pulse))
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Pulse shape
# ------------------------------------------------------------------------------

def pulse_arguments(pulse, sign):
    return ["pulse", "--pulse", pulse, "--t0", "200n", "--sign", sign]


@pytest.mark.parametrize("sign", ["+1", "-1"])
def test_peaking_time_of_analytic_pulse(tmp_path, sign):
    amplitude = 0.5 / CR_RC4_PEAK * (1 if sign == "+1" else -1)
    pulse = write_pulse(tmp_path, amplitude)
    result = run_tool(*pulse_arguments(pulse, sign))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["peaking_ns"] == pytest.approx(4.0 * TAU * 1e9, rel=0.01)
    assert values["peak_mv"] == pytest.approx(500.0, rel=0.01)
    assert values["undershoot_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("sign", ["+1", "-1"])
def test_swapped_sign_is_an_error(tmp_path, sign):
    amplitude = 0.5 / CR_RC4_PEAK * (-1 if sign == "+1" else 1)
    pulse = write_pulse(tmp_path, amplitude)
    result = run_tool(*pulse_arguments(pulse, sign))
    assert result.returncode != 0
    assert result.stdout == ""


def tail(depth):
    """A slow lobe of the given height, centred 800 ns after the injection."""
    return lambda time: depth * np.exp(-0.5 * ((time - T0 - 800e-9) / 150e-9) ** 2)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("depth, expected", [(-0.01, 2.0), (0.01, 0.0)])
def test_tail_on_either_side_of_baseline(tmp_path, sign, depth, expected):
    amplitude = sign * 0.5 / CR_RC4_PEAK
    pulse = write_pulse(tmp_path, amplitude, extra=tail(sign * depth))
    result = run_tool(*pulse_arguments(pulse, "+1" if sign > 0 else "-1"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["undershoot_pct"] == pytest.approx(expected, abs=0.02)
    assert values["undershoot_pct"] >= 0.0


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_larger_of_two_peaks_is_taken(tmp_path, first, second):
    time = np.arange(0.0, 2.2e-6, 0.25e-9)
    value = (first / CR_RC4_PEAK * pulse_shape(time)
             + second / CR_RC4_PEAK * pulse_shape(time, t0=T0 + 600e-9))
    pulse = write_rows(tmp_path / "pulse.txt", time, value)
    values = figures(run_tool(*pulse_arguments(pulse, "+1")).stdout)
    expected_time = 160.0 if first > second else 760.0
    assert values["peak_mv"] == pytest.approx(500.0, rel=0.01)
    assert values["peaking_ns"] == pytest.approx(expected_time, rel=0.01)


@pytest.mark.parametrize("first, second", [(-0.01, -0.005), (-0.005, -0.01)])
def test_deeper_of_two_dips_is_taken(tmp_path, first, second):
    def dips(time):
        return (first * np.exp(-0.5 * ((time - T0 - 900e-9) / 80e-9) ** 2)
                + second * np.exp(-0.5 * ((time - T0 - 1600e-9) / 80e-9) ** 2))
    pulse = write_pulse(tmp_path, 0.5 / CR_RC4_PEAK, extra=dips)
    values = figures(run_tool(*pulse_arguments(pulse, "+1")).stdout)
    assert values["undershoot_pct"] == pytest.approx(2.0, abs=0.02)


def test_pulse_without_baseline_fails(tmp_path):
    time = np.arange(250e-9, 2.2e-6, 0.25e-9)
    pulse = write_rows(tmp_path / "pulse.txt", time, pulse_shape(time))
    result = run_tool(*pulse_arguments(pulse, "+1"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_pulse_file_fails(tmp_path):
    result = run_tool(*pulse_arguments(str(tmp_path / "absent.txt"), "+1"))
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("sign", ["0", "2", "up"])
def test_bad_sign_fails(tmp_path, sign):
    pulse = write_pulse(tmp_path, 1.0)
    result = run_tool(*pulse_arguments(pulse, sign))
    assert result.returncode != 0
    assert result.stdout == ""
