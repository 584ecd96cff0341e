#!/usr/bin/env python3
# ==============================================================================
# channel_figures.py -- linearity, function, window, delay and pile-up figures
# ==============================================================================
"""Figures of the channel testbenches that rest on several pulses.

Each subcommand reads the waveforms that a deck wrote with wrdata and prints
its figures as `name = number` lines. Any missing, short or garbled input is an
error (exit 1), and no figure is printed then.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import enc  # noqa: E402

# ------------------------------------------------------------------------------
# Specification modes
# ------------------------------------------------------------------------------
# Nominal amplitude is 9.9 mV/fC at 100 fC and 1.98 mV/fC at 500 fC.
MODES = {
    "a": {"file": "mode_a.txt", "sign": +1, "amplitude_v": 0.99, "peaking_s": 158e-9},
    "b": {"file": "mode_b.txt", "sign": -1, "amplitude_v": 0.99, "peaking_s": 297e-9},
}
TOLERANCE = 0.30
WINDOW_V = 0.6
RETURN_SHARE = 0.02


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def linearity(charges_fc, amplitudes_mv):
    """Best straight line through the points: sensitivity, and the largest
    deviation from it as a share of the full-scale amplitude."""
    charges_fc = np.asarray(charges_fc, float)
    amplitudes_mv = np.asarray(amplitudes_mv, float)
    if len(charges_fc) < 3 or len(charges_fc) != len(amplitudes_mv):
        raise enc.MeasureError("linearity needs three or more charge points with one amplitude each")
    slope, intercept = np.polyfit(charges_fc, amplitudes_mv, 1)
    full_scale = np.max(np.abs(slope * charges_fc + intercept))
    if slope <= 0 or full_scale <= 0:
        raise enc.MeasureError(f"the amplitude does not grow with the charge (slope {slope:.4g} mV/fC)")
    deviation = np.max(np.abs(amplitudes_mv - (slope * charges_fc + intercept)))
    return {"sensitivity_mv_per_fc": slope, "nonlinearity_pct": 100 * deviation / full_scale}


def run_linearity(arguments):
    charges, amplitudes = [], []
    for point in range(1, arguments.points + 1):
        time, value = enc.read_pulse(Path(arguments.dir) / f"point_{point}.txt")
        shape = enc.measure_pulse(time, value, arguments.t0, arguments.sign)
        charges.append(abs(arguments.full_scale) * point / arguments.points * 1e15)
        amplitudes.append(shape["peak"] * 1e3)
    for name, number in linearity(charges, amplitudes).items():
        print(f"{name} = {number:.6g}")


# ------------------------------------------------------------------------------
# Main function
# ------------------------------------------------------------------------------
def mode_verdict(time, value, t0, mode):
    """Whether a pulse has the mode's sign, amplitude and peaking time, stays
    in the SAR window, and returns to its baseline by the end of the run."""
    try:
        shape = enc.measure_pulse(time, value, t0, mode["sign"])
    except enc.MeasureError as error:
        return None, [f"no pulse of the right sign ({error})"]
    reasons = []
    if abs(shape["peak"] / mode["amplitude_v"] - 1) > TOLERANCE:
        reasons.append(f"amplitude {shape['peak'] * 1e3:.1f} mV")
    if abs(shape["peaking"] / mode["peaking_s"] - 1) > TOLERANCE:
        reasons.append(f"peaking {shape['peaking'] * 1e9:.1f} ns")
    if np.max(np.abs(value)) > WINDOW_V:
        reasons.append(f"leaves the window at {np.max(np.abs(value)):.3f} V")
    if abs(value[-1] - shape["baseline"]) > RETURN_SHARE * shape["peak"]:
        reasons.append(f"ends {1e3 * (value[-1] - shape['baseline']):.1f} mV off its baseline")
    return shape, reasons


def run_function(arguments):
    good = 0
    for name, mode in MODES.items():
        time, value = enc.read_pulse(Path(arguments.dir) / mode["file"])
        shape, reasons = mode_verdict(time, value, arguments.t0, mode)
        if shape:
            print(f"mode_{name}_peak_mv = {shape['peak'] * 1e3:.6g}")
            print(f"mode_{name}_peaking_ns = {shape['peaking'] * 1e9:.6g}")
            print(f"mode_{name}_baseline_mv = {shape['baseline'] * 1e3:.6g}")
        if reasons:
            print(f"mode {name.upper()} fails: {', '.join(reasons)}", file=sys.stderr)
        good += not reasons
    print(f"modes_ok = {good}")


# ------------------------------------------------------------------------------
# SAR window in every mode
# ------------------------------------------------------------------------------
# Full-scale pulses of both ranges with either polarity, as window.sp names them
COMBINATIONS = {
    "a_neg": +1,
    "a_pos": -1,
    "b_pos": -1,
    "b_neg": +1,
}
# Full-scale charge of each combination as window.sp injects it, in fC
WINDOW_CHARGE_FC = {
    "a_neg": -100,
    "a_pos": +100,
    "b_pos": +500,
    "b_neg": -500,
}


def window_margin(time, value, t0, sign):
    """Least distance of the whole record to the window edge, in V, after
    checking that the pulse goes the way its polarity sets."""
    enc.measure_pulse(time, value, t0, sign)
    return WINDOW_V - float(np.max(np.abs(value)))


def run_window(arguments):
    records = {name: enc.read_pulse(Path(arguments.dir) / f"window_{name}.txt") for name in COMBINATIONS}
    good = 0
    least = None
    for name, sign in COMBINATIONS.items():
        time, value = records[name]
        try:
            margin = window_margin(time, value, arguments.t0, sign)
            shape = enc.measure_pulse(time, value, arguments.t0, sign)
        except enc.MeasureError as error:
            print(f"mode {name} fails: {error}", file=sys.stderr)
            margin = None
        if margin is not None:
            print(f"window_{name}_margin_mv = {margin * 1e3:.6g}")
            # Pulse of the combination, for the table of make run
            print(f"window_{name}_peak_mv = {shape['peak'] * 1e3:.6g}")
            print(f"window_{name}_peaking_ns = {shape['peaking'] * 1e9:.6g}")
            print(f"window_{name}_baseline_mv = {shape['baseline'] * 1e3:.6g}")
            print(f"window_{name}_sensitivity_mv_per_fc = "
                  f"{shape['peak'] * 1e3 / abs(WINDOW_CHARGE_FC[name]):.6g}")
            least = margin if least is None else min(least, margin)
            if margin > 0:
                good += 1
            else:
                print(f"mode {name} leaves the window by {-margin * 1e3:.1f} mV", file=sys.stderr)
    if least is not None:
        print(f"window_margin_mv = {least * 1e3:.6g}")
    print(f"combinations_ok = {good}")


# ------------------------------------------------------------------------------
# Delay of each block
# ------------------------------------------------------------------------------
# The delay of a block is the shift of the leading edge at half height from
# its input to its output. Unlike a mean time it ignores the slow pole-zero
# tails, which would dominate a first moment.
STAGES = ("csa", "shaper1", "biquad", "driver")


def edge_time(time, value, t0, fraction=0.5):
    """Time after t0 at which a pulse or step first reaches the given share of
    its largest excursion, either direction, in s."""
    signal = value - enc.baseline_before(time, value, t0)
    after = np.nonzero(time >= t0)[0]
    top = after[np.argmax(np.abs(signal[after]))]
    if signal[top] == 0.0:
        raise enc.MeasureError("no pulse after t0")
    share = signal[after[0]:top + 1] / signal[top]
    times = time[after[0]:top + 1]
    index = int(np.argmax(share >= fraction))
    if index == 0:
        raise enc.MeasureError(f"the pulse is already past {fraction:.0%} at t0")
    return float(np.interp(fraction, share[index - 1:index + 1], times[index - 1:index + 1])) - t0


def rise_time(time, value, t0):
    """10 to 90 % rise time of a step after t0, in s, either direction."""
    return edge_time(time, value, t0, 0.9) - edge_time(time, value, t0, 0.1)


def run_delay(arguments):
    directory, mode = Path(arguments.dir), arguments.mode
    records = {stage: enc.read_pulse(directory / f"delay_{mode}_{stage}.txt") for stage in STAGES}
    edges = [edge_time(*records[stage], arguments.t0) for stage in STAGES]
    output = enc.measure_pulse(*records["driver"], arguments.t0, MODES[mode]["sign"])
    print(f"{mode}_peaking_ns = {output['peaking'] * 1e9:.6g}")
    print(f"{mode}_csa_rise_ns = {rise_time(*records['csa'], arguments.t0) * 1e9:.6g}")
    print(f"{mode}_csa_delay_ns = {edges[0] * 1e9:.6g}")
    for stage, earlier, later in zip(STAGES[1:], edges, edges[1:]):
        print(f"{mode}_{stage}_delay_ns = {(later - earlier) * 1e9:.6g}")


# ------------------------------------------------------------------------------
# Pile-up
# ------------------------------------------------------------------------------
def pileup_error(time, value, t0, spacing, sign):
    """Error of the second peak against the first, both from the baseline
    before the first hit, in % of the first."""
    earlier = time < t0 + spacing
    later = time >= t0 + spacing
    if np.count_nonzero(later) < 10:
        raise enc.MeasureError("the run ends before the second hit")
    first = enc.measure_pulse(time[earlier], value[earlier], t0, sign)
    second = sign * (value[later] - first["baseline"])
    return 100 * abs(np.max(second) / first["peak"] - 1)


def run_pileup(arguments):
    time, value = enc.read_pulse(arguments.pulse)
    print(f"pileup_error_pct = {pileup_error(time, value, arguments.t0, arguments.spacing, arguments.sign):.6g}")


# ------------------------------------------------------------------------------
# Noise breakdown
# ------------------------------------------------------------------------------
# Vectors of one device's noise parts, which its total already holds
PART = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|thermal|1overf)$| ")
BLOCKS = (
    ("detector", re.compile(r"^xdetector\.")),
    ("csa_core", re.compile(r"^xchannel\.xcsa\.xcore\.")),
    ("csa_bias", re.compile(r"^xchannel\.xcsa\.xcbias\.")),
    ("csa_feedback", re.compile(r"^xchannel\.xcsa\.")),
    ("reference_filter", re.compile(r"^xchannel\.xbias\.xrf\d")),
    ("bias", re.compile(r"^xchannel\.xbias\.")),
    ("shaper1", re.compile(r"^xchannel\.xshaper\.")),
    ("biquad", re.compile(r"^xchannel\.xbiquad\.")),
    ("driver", re.compile(r"^xchannel\.xdriver\.")),
    ("sar_load", re.compile(r"^xload[pn]\.")),
)


# Device groups inside csa_core, by schematic name (the merged extraction keeps it)
CORE = "xchannel.xcsa.xcore."
CORE_GROUPS = (
    ("pair", re.compile(r"^xm(in|ref)\.")),
    ("tail", re.compile(r"^xmtail\.")),
    ("sinks", re.compile(r"^x(ms[xm]|rs[xm])\.")),
    ("cascodes", re.compile(r"^xm(c[xm]|k[xm])\.")),
    ("booster", re.compile(r"^xm(atx|ax\d)\.")),
    ("loads", re.compile(r"^xml[xm]\.")),
    ("follower", re.compile(r"^xmf(ol|s)\.")),
)


def read_ascii_raw(path):
    """Names and values of an ngspice ASCII raw file with one real plot."""
    try:
        lines = Path(path).read_text().split("\n")
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split("\t")[2] for index in range(count)]
        numbers = [float(word) for line in lines[lines.index("Values:") + 1:] for word in line.split()]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise enc.MeasureError(f"raw file {path}: {error or 'unreadable'}")
    if len(numbers) != points * (count + 1) or points < enc.MINIMUM_ROWS:
        raise enc.MeasureError(f"raw file {path}: {len(numbers)} numbers for {points} points of {count} vectors")
    return names, np.array(numbers).reshape(points, count + 1)[:, 1:]


def noise_shares(names, values):
    """Output noise power of each block, integrated over the file's band."""
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise enc.MeasureError("the raw file holds no output noise spectrum")
    frequency = values[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise enc.MeasureError("frequency does not increase in the raw file")
    shares = dict.fromkeys([name for name, _ in BLOCKS] + ["other"], 0.0)
    core = dict.fromkeys([name for name, _ in CORE_GROUPS] + ["other"], 0.0)
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum" or PART.search(name):
            continue
        device = re.sub(r"^onoise_([nr]\.)?", "", name)
        block = next((block for block, pattern in BLOCKS if pattern.match(device)), "other")
        power = float(np.trapezoid(values[:, index] ** 2, frequency))
        shares[block] += power
        if block == "csa_core":
            inner = device[len(CORE):]
            core[next((group for group, pattern in CORE_GROUPS if pattern.match(inner)), "other")] += power
    total = float(np.trapezoid(values[:, names.index("onoise_spectrum")] ** 2, frequency))
    return shares, total, core


def run_breakdown(arguments):
    names, values = read_ascii_raw(arguments.raw)
    shares, total, core = noise_shares(names, values)
    time, value = enc.read_pulse(arguments.pulse)
    shape = enc.measure_pulse(time, value, arguments.t0, arguments.sign)
    volts_per_electron = shape["peak"] / (abs(arguments.charge) / enc.ELECTRON_CHARGE)
    if abs(sum(shares.values()) / total - 1) > 0.05:
        raise enc.MeasureError(f"the device spectra add up to {sum(shares.values()) / total:.3f} of the total")
    for block, power in shares.items():
        print(f"enc_{block}_e = {np.sqrt(power) / volts_per_electron:.6g}")
    for group, power in core.items():
        print(f"enc_core_{group}_e = {np.sqrt(power) / volts_per_electron:.6g}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("linearity", help="nonlinearity and sensitivity from point_N.txt")
    command.add_argument("--dir", required=True)
    command.add_argument("--full-scale", type=float, required=True, help="signed full-scale charge, C")
    command.add_argument("--points", type=int, default=10)
    command.add_argument("--t0", type=float, required=True, help="injection time, s")
    command.add_argument("--sign", type=int, choices=(-1, 1), required=True)
    command.set_defaults(run=run_linearity)

    command = commands.add_parser("function", help="modes_ok from mode_a.txt and mode_b.txt")
    command.add_argument("--dir", required=True)
    command.add_argument("--t0", type=float, required=True)
    command.set_defaults(run=run_function)

    command = commands.add_parser("window", help="combinations_ok and each pulse from the four window_*.txt")
    command.add_argument("--dir", required=True)
    command.add_argument("--t0", type=float, required=True)
    command.set_defaults(run=run_window)

    command = commands.add_parser("delay", help="CSA rise time and mean delay of each later block")
    command.add_argument("--dir", required=True)
    command.add_argument("--mode", choices=("a", "b"), required=True)
    command.add_argument("--t0", type=float, required=True)
    command.set_defaults(run=run_delay)

    command = commands.add_parser("pileup", help="second-peak error of two hits")
    command.add_argument("--pulse", required=True)
    command.add_argument("--t0", type=float, required=True)
    command.add_argument("--spacing", type=float, required=True)
    command.add_argument("--sign", type=int, choices=(-1, 1), required=True)
    command.set_defaults(run=run_pileup)

    command = commands.add_parser("breakdown", help="ENC share of each block from a noise raw file")
    command.add_argument("--raw", required=True, help="ASCII raw of the noise1 plot, with device vectors")
    command.add_argument("--pulse", required=True)
    command.add_argument("--t0", type=float, required=True)
    command.add_argument("--charge", type=float, required=True, help="charge of the pulse, C")
    command.add_argument("--sign", type=int, choices=(-1, 1), required=True)
    command.set_defaults(run=run_breakdown)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except enc.MeasureError as error:
        print(f"channel_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
