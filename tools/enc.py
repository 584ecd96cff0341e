#!/usr/bin/env python3
# ==============================================================================
# enc.py -- ENC and pulse shape from ngspice output
# ==============================================================================
"""ENC and pulse-shape figures from the plain files that ngspice's wrdata writes.

enc    ENC in electrons rms, a .noise estimate: the output noise density
       integrated from fmin to fmax, over the simulated pulse peak per electron.
       The pulse peak is checked against the peak of the step response that
       follows from the ac transfer, and a gap of more than 2 % is an error.
pulse  peaking time, peak and undershoot of one injected pulse.

Figures are printed as 'name = number' lines. On any error nothing is printed
on stdout, a message goes to stderr and the exit status is 2.
"""

import argparse
import math
import re
import sys

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.special import sici

ELECTRON_CHARGE = 1.602176634e-19
GAIN_TOLERANCE_PCT = 2.0
MINIMUM_ROWS = 8


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_columns(path, columns, what):
    """Rows of exactly `columns` finite numbers, whole lines only."""
    try:
        with open(path, "r", encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{what} file {path}: {error}")

    # ngspice ends every row with a newline, so a missing one means a cut file
    if not text.endswith("\n"):
        raise MeasureError(f"{what} file {path}: last line is cut short")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            raise MeasureError(f"{what} file {path}, line {number}: empty line")
        if len(fields) != columns:
            raise MeasureError(f"{what} file {path}, line {number}: "
                               f"{len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{what} file {path}, line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{what} file {path}, line {number}: not finite")
        rows.append(values)

    if len(rows) < MINIMUM_ROWS:
        raise MeasureError(f"{what} file {path}: {len(rows)} rows, "
                           f"at least {MINIMUM_ROWS} needed")
    return np.array(rows)


def read_spectrum(path, columns, what):
    data = read_columns(path, columns, what)
    frequency = data[:, 0]
    if frequency[0] <= 0.0:
        raise MeasureError(f"{what} file {path}: frequency must be positive")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasureError(f"{what} file {path}: frequency does not increase")
    return data


def read_noise(path):
    data = read_spectrum(path, 2, "noise")
    if np.any(data[:, 1] < 0.0):
        raise MeasureError(f"noise file {path}: negative noise density")
    return data[:, 0], data[:, 1]


def read_ac(path):
    data = read_spectrum(path, 3, "ac")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_pulse(path):
    data = read_columns(path, 2, "pulse")
    time = data[:, 0]
    if np.any(np.diff(time) < 0.0):
        raise MeasureError(f"pulse file {path}: time goes backwards")

    # Repeated time points occur at breakpoints; keep the last value of each.
    keep = np.append(np.diff(time) > 0.0, True)
    return time[keep], data[keep, 1]


# ------------------------------------------------------------------------------
# Noise integral
# ------------------------------------------------------------------------------

def integrate_power(frequency, density, fmin, fmax):
    """Integral of density^2 df from fmin to fmax.

    Between grid points the power density is taken as a power law, which is
    exact for the straight slopes of a log-spaced .noise sweep.
    """
    if not fmin < fmax:
        raise MeasureError(f"fmin {fmin:g} Hz must be below fmax {fmax:g} Hz")
    if fmin < frequency[0] or fmax > frequency[-1]:
        raise MeasureError(f"band {fmin:g} to {fmax:g} Hz leaves the noise file's "
                           f"range {frequency[0]:g} to {frequency[-1]:g} Hz")

    power = density ** 2
    inside = (frequency > fmin) & (frequency < fmax)
    grid = np.concatenate(([fmin], frequency[inside], [fmax]))
    values = np.concatenate(([power_at(frequency, power, fmin)],
                             power[inside],
                             [power_at(frequency, power, fmax)]))

    total = 0.0
    for low, high, p_low, p_high in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        total += segment_integral(low, high, p_low, p_high)
    return total


def power_at(frequency, power, point):
    index = np.searchsorted(frequency, point)
    if frequency[index] == point:
        return power[index]
    low, high = frequency[index - 1], frequency[index]
    p_low, p_high = power[index - 1], power[index]
    if p_low <= 0.0 or p_high <= 0.0:
        return p_low + (p_high - p_low) * (point - low) / (high - low)
    slope = math.log(p_high / p_low) / math.log(high / low)
    return p_low * (point / low) ** slope


def segment_integral(low, high, p_low, p_high):
    if p_low <= 0.0 or p_high <= 0.0:
        return 0.5 * (p_low + p_high) * (high - low)
    ratio = math.log(high / low)
    slope = math.log(p_high / p_low) / ratio
    if abs(slope + 1.0) < 1e-9:
        return p_low * low * ratio
    return p_low * low / (slope + 1.0) * ((high / low) ** (slope + 1.0) - 1.0)


# ------------------------------------------------------------------------------
# Step response from the ac transfer
# ------------------------------------------------------------------------------

def step_response(frequency, transfer, times):
    """Step response of a causal real system from H(f) on its sweep grid.

    s(t) = (2/pi) integral of Re H(w) sin(w t) / w dw. Re H is taken linear
    in w between grid points and constant below the first point, and each
    piece is integrated exactly with the sine integral, so the oscillating
    integrand needs no finer grid. The sweep is first refined by splines of
    log magnitude and phase against log frequency, which are smooth for a
    shaper, to take the linear-interpolation error below 0.1 %.
    """
    frequency, transfer = refine_transfer(frequency, transfer)
    omega = 2.0 * math.pi * frequency
    real = transfer.real
    slope = np.diff(real) / np.diff(omega)
    offset = real[:-1] - slope * omega[:-1]

    result = np.empty(len(times))
    for index, time in enumerate(times):
        if time <= 0.0:
            result[index] = 0.0
            continue
        sine_integral, _ = sici(omega * time)
        cosine = np.cos(omega * time)
        pieces = (offset * np.diff(sine_integral)
                  - slope * np.diff(cosine) / time)
        result[index] = (real[0] * sine_integral[0] + pieces.sum()) * 2.0 / math.pi
    return result


def refine_transfer(frequency, transfer, factor=8):
    magnitude = np.abs(transfer)
    if np.any(magnitude == 0.0):
        return frequency, transfer
    log_frequency = np.log(frequency)
    fine = np.interp(np.arange((len(frequency) - 1) * factor + 1) / factor,
                     np.arange(len(frequency)), log_frequency)
    log_magnitude = CubicSpline(log_frequency, np.log(magnitude))(fine)
    phase = CubicSpline(log_frequency, np.unwrap(np.angle(transfer)))(fine)
    return np.exp(fine), np.exp(log_magnitude + 1j * phase)


# ------------------------------------------------------------------------------
# Pulse measurement
# ------------------------------------------------------------------------------

def baseline_before(time, value, t0):
    before = time < t0
    if np.count_nonzero(before) < 2:
        raise MeasureError(f"fewer than two samples before t0 = {t0:g} s")
    if not np.any(time > t0):
        raise MeasureError(f"no samples after t0 = {t0:g} s")
    return float(np.mean(value[before]))


def refine_peak(time, signal, index):
    """Vertex of the parabola through the peak sample and its neighbours."""
    if index == 0 or index == len(time) - 1:
        return float(time[index]), float(signal[index])
    t = time[index - 1:index + 2]
    y = signal[index - 1:index + 2]
    coefficients = np.polyfit(t - t[1], y, 2)
    if coefficients[0] >= 0.0:
        return float(time[index]), float(signal[index])
    shift = -coefficients[1] / (2.0 * coefficients[0])
    if not t[0] - t[1] <= shift <= t[2] - t[1]:
        return float(time[index]), float(signal[index])
    return float(t[1] + shift), float(np.polyval(coefficients, shift))


def measure_pulse(time, value, t0, sign):
    """Peaking time, peak above baseline and undershoot of one pulse.

    The signal is mirrored for sign -1, so a falling pulse is measured as a
    rising one. Undershoot is max(0, baseline - least value after the peak)
    over the peak, so a tail above the baseline gives 0.
    """
    if sign not in (1, -1):
        raise MeasureError(f"sign must be +1 or -1, not {sign}")
    baseline = baseline_before(time, value, t0)
    signal = sign * (value - baseline)

    after = np.nonzero(time > t0)[0]
    index = after[np.argmax(signal[after])]
    peak_time, peak = refine_peak(time, signal, index)
    if peak <= 0.0:
        raise MeasureError("no pulse above the baseline in the given direction")

    # A swing the other way that is as large as the peak means a wrong sign
    if peak <= -float(signal[after].min()):
        raise MeasureError("the pulse swings further the other way; check its sign")

    tail = signal[index:]
    undershoot = max(0.0, -float(tail.min())) / peak
    return {"peaking": peak_time - t0, "peak": peak,
            "undershoot": undershoot, "baseline": baseline}


# ------------------------------------------------------------------------------
# ENC
# ------------------------------------------------------------------------------

def measure_enc(noise, ac, pulse, t0, charge, fmin, fmax, cinj=1e-12):
    """ENC in electrons rms, with the transient peak checked against the ac."""
    if charge == 0.0 or cinj <= 0.0:
        raise MeasureError("injected charge and injection capacitance must be nonzero")
    frequency, density = noise
    ac_frequency, transfer = ac
    time, value = pulse

    noise_rms = math.sqrt(integrate_power(frequency, density, fmin, fmax))

    # Predicted pulse from the ac transfer, per volt of injection step
    baseline = baseline_before(time, value, t0)
    after = time > t0
    delays = time[after] - t0
    predicted = (charge / cinj) * step_response(ac_frequency, transfer, delays)
    extreme = int(np.argmax(np.abs(predicted)))
    polarity = 1.0 if predicted[extreme] > 0.0 else -1.0
    ac_peak = refine_peak(delays, polarity * predicted, extreme)[1]
    if ac_peak <= 0.0:
        raise MeasureError("the ac transfer gives no pulse")

    # Transient peak in the direction that the ac transfer predicts
    signal = polarity * (value[after] - baseline)
    index = int(np.argmax(signal))
    pulse_peak = refine_peak(delays, signal, index)[1]
    if pulse_peak <= 0.0:
        raise MeasureError("the transient shows no pulse in the direction of the ac transfer")

    gain_error = abs(pulse_peak / ac_peak - 1.0) * 100.0
    if gain_error > GAIN_TOLERANCE_PCT:
        raise MeasureError(f"transient peak {pulse_peak * 1e3:.4g} mV and ac-derived peak "
                           f"{ac_peak * 1e3:.4g} mV differ by {gain_error:.3g} %")

    electrons = abs(charge) / ELECTRON_CHARGE
    enc = noise_rms * electrons / pulse_peak
    return {"enc": enc, "peak": pulse_peak, "ac_peak": ac_peak,
            "gain_error": gain_error, "noise_rms": noise_rms}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number with an optional SPICE scale suffix (-10f, 200n, 1meg)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?",
                         text.strip().lower())
    if match is None:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not finite: {text!r}")
    return value


def sign_value(text):
    if text.strip() in ("+1", "1"):
        return 1
    if text.strip() == "-1":
        return -1
    raise argparse.ArgumentTypeError(f"sign must be +1 or -1, not {text!r}")


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"{self.prog}: error: {message}", file=sys.stderr)
        sys.exit(2)


def build_parser():
    parser = Parser(prog="enc.py", description=__doc__,
                    formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    enc = commands.add_parser(
        "enc", help="ENC in electrons rms (a .noise estimate)",
        description="ENC in electrons rms, a .noise estimate: the output noise density "
                    "integrated from fmin to fmax, over the transient pulse peak per "
                    "electron. The peak must agree within 2 %% with the step response "
                    "derived from the ac transfer.")
    enc.add_argument("--noise", required=True, help="wrdata file: freq onoise_spectrum")
    enc.add_argument("--ac", required=True,
                     help="wrdata file: freq real imag, output per volt of injection step")
    enc.add_argument("--pulse", required=True, help="wrdata file: time value")
    enc.add_argument("--t0", required=True, type=spice_number, help="injection time, s")
    enc.add_argument("--charge", required=True, type=spice_number,
                     help="injected charge in the transient, C, signed (--charge=-10f)")
    enc.add_argument("--cinj", type=spice_number, default=1e-12,
                     help="injection capacitance, F (default 1p)")
    enc.add_argument("--fmin", required=True, type=spice_number, help="lower noise limit, Hz")
    enc.add_argument("--fmax", required=True, type=spice_number, help="upper noise limit, Hz")

    pulse = commands.add_parser("pulse", help="peaking time, peak and undershoot")
    pulse.add_argument("--pulse", required=True, help="wrdata file: time value")
    pulse.add_argument("--t0", required=True, type=spice_number, help="injection time, s")
    pulse.add_argument("--sign", required=True, type=sign_value,
                       help="+1 for a rising pulse, -1 for a falling one")
    return parser


def run(arguments):
    if arguments.command == "enc":
        result = measure_enc(read_noise(arguments.noise), read_ac(arguments.ac),
                             read_pulse(arguments.pulse), arguments.t0, arguments.charge,
                             arguments.fmin, arguments.fmax, arguments.cinj)
        return [("enc_e", result["enc"]),
                ("peak_mv", result["peak"] * 1e3),
                ("gain_check_pct", result["gain_error"])]

    time, value = read_pulse(arguments.pulse)
    result = measure_pulse(time, value, arguments.t0, arguments.sign)
    return [("peaking_ns", result["peaking"] * 1e9),
            ("peak_mv", result["peak"] * 1e3),
            ("undershoot_pct", result["undershoot"] * 100.0)]


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        figures = run(arguments)
    except MeasureError as error:
        print(f"enc.py: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        if not math.isfinite(value):
            print(f"enc.py: error: {name} is not finite", file=sys.stderr)
            return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
