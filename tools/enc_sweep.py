#!/usr/bin/env python3
# ==============================================================================
# enc_sweep.py -- ENC against detector capacitance, record and plot
# ==============================================================================
"""Record and plot of ENC against detector capacitance.

Reads the values.csv that `signoff sim` leaves for the enc_a and enc_b rows
run with --at cdet=...; every expected point must be there, else exit 1.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_values  # noqa: E402

WHERE = re.compile(r"^(?P<corner>\w+) cdet=(?P<cdet>[0-9.]+)p temp=(?P<temp>-?[0-9.]+)$")


class SweepError(Exception):
    pass


def read_values(path, row):
    """{(cdet_pf, temp_c): enc_e} of one row in a values.csv."""
    try:
        values = signoff_values.read_values(path)
    except signoff_values.ValuesError as error:
        raise SweepError(str(error)) from None
    points = {}
    for (name, where), (value, unit) in values.items():
        if name != row:
            continue
        match = WHERE.match(where)
        if not match:
            raise SweepError(f"{path}: unparsed point '{where}'")
        if not math.isfinite(value):
            raise SweepError(f"{path}: no value at '{where}'")
        points[(float(match["cdet"]), float(match["temp"]))] = value
    if not points:
        raise SweepError(f"{path}: no points of row {row}")
    return points


def check_complete(points, capacitances, temperatures, row):
    missing = [(c, t) for c in capacitances for t in temperatures if (c, t) not in points]
    if missing:
        raise SweepError(f"row {row}: no ENC at " + ", ".join(f"{c:g} pF {t:g} C" for c, t in missing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("values_a", help="values.csv of the range-A sweep")
    parser.add_argument("values_b", help="values.csv of the range-B sweep")
    parser.add_argument("--cdet-a", default="2,5,10,18.5,30,40", help="pF")
    parser.add_argument("--cdet-b", default="5,10,20,30,40,50", help="pF")
    parser.add_argument("--temps", default="27,85", help="C")
    parser.add_argument("--out", required=True)
    parser.add_argument("--png", required=True)
    arguments = parser.parse_args(argv)

    temperatures = [float(t) for t in arguments.temps.split(",")]
    sweeps = {}
    try:
        for row, path, text in (("enc_a", arguments.values_a, arguments.cdet_a),
                                ("enc_b", arguments.values_b, arguments.cdet_b)):
            capacitances = [float(c) for c in text.split(",")]
            points = read_values(path, row)
            check_complete(points, capacitances, temperatures, row)
            sweeps[row] = (capacitances, points)
    except SweepError as error:
        print(f"enc_sweep: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = [
        "# ENC against detector capacitance",
        "",
        "Written by tools/enc_sweep.py from `make enc-sweep` at the tt corner (schematic blocks with the CSA",
        f"core extracted), commit {commit or 'unknown'}. Each point is the enc_a or enc_b testbench with its",
        "detector capacitance changed and everything else as in the sign-off, a .noise estimate.",
        "The specification's points are 18.5 pF in range A and 40 pF in range B.",
        "",
    ]
    for row, title in (("enc_a", "Range A"), ("enc_b", "Range B")):
        capacitances, points = sweeps[row]
        lines += [f"{title}, ENC in e rms:", "",
                  "| detector (pF) | " + " | ".join(f"{t:g} C" for t in temperatures) + " |",
                  "|---|" + "---|" * len(temperatures)]
        for c in capacitances:
            lines.append(f"| {c:g} | " + " | ".join(f"{points[(c, t)]:.0f}" for t in temperatures) + " |")
        lines.append("")
    Path(arguments.out).write_text("\n".join(lines))

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for row, label, colour in (("enc_a", "range A, 160 ns", "tab:blue"), ("enc_b", "range B, 300 ns", "tab:red")):
        capacitances, points = sweeps[row]
        for temperature, style in zip(temperatures, ("-o", "--s", ":^")):
            axes.plot(capacitances, [points[(c, temperature)] for c in capacitances], style, color=colour,
                      markersize=3, label=f"{label}, {temperature:g} C")
    axes.set_xlabel("detector capacitance (pF)")
    axes.set_ylabel("ENC (e rms, .noise estimate)")
    axes.set_title("ENC against detector capacitance, tt, CSA core extracted")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
