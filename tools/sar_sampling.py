#!/usr/bin/env python3
# ==============================================================================
# sar_sampling.py -- driver kickback and settling under the SAR clock
# ==============================================================================
"""Kickback and settling of the driver output under a clocked SAR load.

measure  reads the four wrdata files of benches/sar_sampling.sp from one run
         folder and prints, for each mode, the error of the sample taken at
         the pulse peak, the worst sample error over the pulse and the
         largest kickback, in mV, as `name = number` lines.
record   writes a Markdown record and one picture from the run folders of
         several corners.

The reference is the run with the switches held on, which every other
testbench uses. Any missing, short or garbled input is an error (exit 1).
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import enc  # noqa: E402

LSB_MV = 1200.0 / 1024
MODES = {"a": {"tinj": 200e-9, "tpeak": 358e-9}, "b": {"tinj": 200e-9, "tpeak": 498e-9}}
PULSE_SPAN_S = 600e-9


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_trace(path):
    """Time, output, sampled array and track clock from one wrdata file."""
    data = enc.read_columns(path, 6, "sampling")
    time = data[:, 0]
    if np.any(np.diff(time) < 0.0):
        raise enc.MeasureError(f"sampling file {path}: time goes backwards")
    keep = np.append(np.diff(time) > 0.0, True)
    return time[keep], data[keep, 1], data[keep, 3], data[keep, 5]


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def clock_edges(time, track, rising):
    """Times where the track clock crosses half its swing."""
    level = 0.5 * (np.max(track) + np.min(track))
    above = track > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - track[index]) / (track[index + 1] - track[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def sampling_figures(clocked, held, tinj, tpeak):
    """Sample errors and the largest kickback, V.

    A sample error is the array voltage at an opening of the switches less
    the held-on output at the same time. It splits into the driver's part
    (its clocked output less the held-on one) and the switch's part (the
    array less the clocked output, the track-phase settling of the switch and
    its 1 pF). The kickback is the largest distance of the clocked output
    from the held-on one over the pulse.
    """
    time, out, array, track = clocked
    held_time, held_out = held[0], held[1]
    if np.ptp(track) <= 0.0:
        raise enc.MeasureError("the track clock never moves")

    openings = clock_edges(time, track, rising=False)
    openings = openings[(openings > tinj) & (openings < tinj + PULSE_SPAN_S)]
    if openings.size == 0:
        raise enc.MeasureError("no sampling edge falls within the pulse")
    if held_time[-1] < openings[-1] or time[-1] < openings[-1]:
        raise enc.MeasureError("a run ends before the last sampling edge")

    # a sample is taken just before the edge, while the switches still conduct
    sample_times = openings - 0.2e-9
    sampled = np.interp(sample_times, time, array)
    driven = np.interp(sample_times, time, out)
    reference = np.interp(sample_times, held_time, held_out)
    errors = sampled - reference
    driver_errors = driven - reference
    switch_errors = sampled - driven
    nearest = int(np.argmin(np.abs(openings - tpeak)))

    window = (time > tinj) & (time < tinj + PULSE_SPAN_S)
    deviation = out[window] - np.interp(time[window], held_time, held_out)
    return {
        "peak_error": float(errors[nearest]),
        "worst_error": float(errors[np.argmax(np.abs(errors))]),
        "driver_error": float(driver_errors[np.argmax(np.abs(driver_errors))]),
        "switch_error": float(switch_errors[np.argmax(np.abs(switch_errors))]),
        "kick": float(deviation[np.argmax(np.abs(deviation))]),
        "samples": int(openings.size),
    }


def run_measure(arguments):
    folder = Path(arguments.dir)
    for mode, setting in MODES.items():
        clocked = read_trace(folder / f"sar_{mode}_clocked.txt")
        held = read_trace(folder / f"sar_{mode}_held.txt")
        figures = sampling_figures(clocked, held, setting["tinj"], setting["tpeak"])
        print(f"sar_{mode}_peak_error_mv = {figures['peak_error'] * 1e3:.6g}")
        print(f"sar_{mode}_worst_error_mv = {figures['worst_error'] * 1e3:.6g}")
        print(f"sar_{mode}_driver_error_mv = {figures['driver_error'] * 1e3:.6g}")
        print(f"sar_{mode}_switch_error_mv = {figures['switch_error'] * 1e3:.6g}")
        print(f"sar_{mode}_kick_mv = {figures['kick'] * 1e3:.6g}")
        print(f"sar_{mode}_samples = {figures['samples']}")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def run_record(arguments):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = []
    for corner_folder in arguments.runs:
        folder = Path(corner_folder)
        for mode, setting in MODES.items():
            clocked = read_trace(folder / f"sar_{mode}_clocked.txt")
            held = read_trace(folder / f"sar_{mode}_held.txt")
            figures = sampling_figures(clocked, held, setting["tinj"], setting["tpeak"])
            rows.append((folder.name, mode, figures))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [
        "# SAR sampling record",
        "",
        "Written by tools/sar_sampling.py from `make sar-sampling` "
        f"(benches/sar_sampling.sp, schematic blocks with the CSA core extracted), commit {commit or 'unknown'}.",
        "",
        "The SAR switches open and close at 10 MS/s (30 ns track, 70 ns conversion) with one opening on the",
        "held-on pulse peak of a full-scale pulse (mode A, -100 fC at 18.5 pF; mode B, +500 fC at 40 pF).",
        "While they are open the array top plates are pulled to vdd/2, so every closing takes back 1 pF",
        "times the output's distance from it. The sample error is the array voltage at an opening less the",
        "output of the same run with the switches held on. The kickback is the largest distance between the",
        "two outputs over the pulse. The sample error splits into the driver's part (its clocked output less",
        "the held-on one) and the switch's part (the array less the clocked output), each given at its worst",
        "sample. One LSB is 1.17 mV (1.2 V differential over 10 bits).",
        "This is a record and no row of the sign-off.",
        "",
        "| corner | mode | samples | error at peak (mV) | worst sample error (mV) | worst (LSB) | driver part (mV) | switch part (mV) | kickback (mV) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, mode, figures in rows:
        lines.append(f"| {corner} | {mode.upper()} | {figures['samples']} | {figures['peak_error'] * 1e3:.2f} | "
                     f"{figures['worst_error'] * 1e3:.2f} | {abs(figures['worst_error']) * 1e3 / LSB_MV:.2f} | "
                     f"{figures['driver_error'] * 1e3:.2f} | {figures['switch_error'] * 1e3:.2f} | "
                     f"{figures['kick'] * 1e3:.1f} |")
    Path(arguments.out).write_text("\n".join(lines) + "\n")

    folder = Path(arguments.runs[0])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    time, out, array, track = read_trace(folder / "sar_a_clocked.txt")
    held_time, held_out = read_trace(folder / "sar_a_held.txt")[:2]
    openings = clock_edges(time, track, rising=False)
    openings = openings[(openings > 200e-9) & (openings < time[-1])]
    samples = np.interp(openings - 0.2e-9, time, array)
    reference = np.interp(openings - 0.2e-9, held_time, held_out)

    upper.plot(held_time * 1e9, held_out, color="grey", linewidth=1.0, label="switches held on")
    upper.plot(time * 1e9, out, linewidth=0.8, label="driver output, clocked")
    upper.plot(openings * 1e9, samples, "o", markersize=3, label="samples")
    upper.set_ylabel("outp - outn (V)")
    upper.set_title(f"mode A under a 10 MS/s SAR clock, {folder.name}")
    upper.legend(loc="upper right", fontsize=8)

    lower.plot(time * 1e9, (out - np.interp(time, held_time, held_out)) * 1e3, linewidth=0.8,
               label="output less held-on output")
    lower.plot(openings * 1e9, (samples - reference) * 1e3, "o", markersize=3, label="sample errors")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("mV")
    lower.legend(loc="upper right", fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.png)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("measure", help="figures of one run folder")
    command.add_argument("--dir", required=True)
    command.set_defaults(run=run_measure)

    command = commands.add_parser("record", help="Markdown record and picture from run folders")
    command.add_argument("runs", nargs="+", help="run folders, one a corner")
    command.add_argument("--out", required=True)
    command.add_argument("--png", required=True)
    command.set_defaults(run=run_record)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except enc.MeasureError as error:
        print(f"sar_sampling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
