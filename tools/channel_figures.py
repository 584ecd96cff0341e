#!/usr/bin/env python3
# ==============================================================================
# channel_figures.py -- linearity, function and pile-up figures
# ==============================================================================
"""Figures of the channel testbenches that rest on several pulses.

Each subcommand reads the waveforms that a deck wrote with wrdata and prints
its figures as `name = number` lines. Any missing, short or garbled input is an
error (exit 1), and no figure is printed then.
"""

import argparse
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

    command = commands.add_parser("pileup", help="second-peak error of two hits")
    command.add_argument("--pulse", required=True)
    command.add_argument("--t0", type=float, required=True)
    command.add_argument("--spacing", type=float, required=True)
    command.add_argument("--sign", type=int, choices=(-1, 1), required=True)
    command.set_defaults(run=run_pileup)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except enc.MeasureError as error:
        print(f"channel_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
