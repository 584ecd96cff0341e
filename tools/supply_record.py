#!/usr/bin/env python3
# ==============================================================================
# supply_record.py -- supply rejection record with its split by block
# ==============================================================================
"""Record of the supply bench and of its split by block at each corner.

Reads the run.log that `signoff sim` leaves in each run folder of the supply
and supply_paths benches. Every locked corner must be there, every figure
finite, and the split's total must match the supply bench, else exit 1.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")

LOCKED_CORNERS = ("tt", "slow_cold", "fast_hot", "fast_hot_low")
MODES = ("a", "b")
FREQUENCIES = ("1k", "1m")
SUPPLY_FIGURES = tuple(f"supply_{mode}_{frequency}" for mode in MODES for frequency in FREQUENCIES) \
    + ("supply_gain_max",)

# vdd pin of each block in supply_paths.sp, with its words for the table
BLOCKS = (
    ("bias",      "bias cell"),
    ("csa",       "CSA core and bias lines"),
    ("feedback",  "CSA feedback switch bodies"),
    ("shaper1",   "shaper1"),
    ("biquad",    "biquad"),
    ("driver",    "driver"),
    ("line_ra",   "mode line ra"),
    ("line_rb",   "mode line rb"),
    ("line_pn",   "mode line pn"),
    ("line_pp",   "mode line pp"),
    ("sar_load",  "SAR load switches"),
)

# The split is a second netlist of the same channel, so its total may differ
# from the supply bench only by the solver's tolerance.
TOTAL_TOLERANCE = 0.02


class RecordError(Exception):
    pass


def read_figures(path, names):
    """{name: value} of the given names from a run.log; each must be there once and finite."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match["name"] not in names:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise RecordError(f"{path}: unparsed value in '{line.strip()}'")
        if not math.isfinite(value):
            raise RecordError(f"{path}: {match['name']} is {match['value']}")
        if match["name"] in figures:
            raise RecordError(f"{path}: {match['name']} printed twice")
        figures[match["name"]] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return figures


def check_corners(corners):
    """The record holds every locked corner, each once."""
    missing = [corner for corner in LOCKED_CORNERS if corner not in corners]
    if missing:
        raise RecordError(f"no {', '.join(missing)} in the corners; the record needs every locked corner")
    if len(set(corners)) != len(corners):
        raise RecordError(f"a corner is named twice in {','.join(corners)}")


def path_names():
    names = [f"{block}_{mode}_{frequency}" for block, _ in BLOCKS for mode in MODES for frequency in FREQUENCIES]
    return names + [f"{total}_{mode}_{frequency}" for total in ("total", "without_driver")
                    for mode in MODES for frequency in FREQUENCIES]


def check_totals(supply, paths, corner):
    for mode in MODES:
        for frequency in FREQUENCIES:
            bench = supply[f"supply_{mode}_{frequency}"]
            split = paths[f"total_{mode}_{frequency}"]
            if abs(split - bench) > TOTAL_TOLERANCE * max(abs(bench), 1e-6):
                raise RecordError(f"{corner}: split total {split:.4g} V/V against the supply bench's "
                                  f"{bench:.4g} V/V, range {mode.upper()}, {frequency}Hz")


def largest_share(paths, mode, frequency):
    """Block name and share of the largest share in one range and frequency."""
    best = None
    for block, _ in BLOCKS:
        value = paths[f"{block}_{mode}_{frequency}"]
        if best is None or value > best[1]:
            best = (block, value)
    return best


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "benches"],
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes in ip/ or benches/" if dirty else "")


def record(corners, supply, paths, made_by):
    lines = [
        "# Supply rejection record",
        "",
        f"Written by tools/supply_record.py from `{made_by}` (benches/supply.sp and "
        f"benches/supply_paths.sp, schematic blocks with the CSA core extracted), commit {commit()}. "
        "This file is generated.",
        "",
        "The supply carries 1 V of ac and the detector none. Each figure is |v(outp) - v(outn)| in V/V, "
        "range A as mode A (pol 0, 18.5 pF) and range B as mode B (pol 1, 40 pF). "
        "The supply_rejection row allows at most 0.1 V/V.",
        "",
        "| corner | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz | worst | row |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        figures = supply[corner]
        worst = figures["supply_gain_max"]
        lines.append(f"| {corner} | " + " | ".join(f"{figures[f'supply_{m}_{f}']:.3f}" for m in MODES for f in FREQUENCIES)
                     + f" | {worst:.3f} | {'met' if worst <= 0.1 else 'missed'} |")
    lines += [
        "",
        "The split puts the vdd pin of each block on a source of its own, and each source in turn carries "
        "the ac while the others are quiet. The shares are magnitudes of complex terms, so they do not add "
        "up to the total, which is the gain with every source on and matches the supply bench within "
        f"{TOTAL_TOLERANCE * 100:g} %. The total without the driver is the gain with every source on "
        "but the driver's.",
    ]
    for corner in corners:
        figures = paths[corner]
        lines += ["", f"## {corner}", "",
                  "| vdd pin of | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz |", "|---|---|---|---|---|"]
        for block, words in BLOCKS:
            lines.append(f"| {words} | " + " | ".join(f"{figures[f'{block}_{m}_{f}']:.3f}"
                                                      for m in MODES for f in FREQUENCIES) + " |")
        lines.append("| total | " + " | ".join(f"{figures[f'total_{m}_{f}']:.3f}"
                                              for m in MODES for f in FREQUENCIES) + " |")
        lines.append("| total without the driver | " + " | ".join(f"{figures[f'without_driver_{m}_{f}']:.3f}"
                                                                 for m in MODES for f in FREQUENCIES) + " |")
        largest = [largest_share(figures, m, f) for m in MODES for f in FREQUENCIES]
        lines.append("| largest | " + " | ".join(block for block, _ in largest) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("--corners", default=",".join(LOCKED_CORNERS))
    parser.add_argument("--made-by", default="make supply")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    corners = arguments.corners.split(",")
    folder = Path(arguments.folder) / "spec"
    supply, paths = {}, {}
    try:
        check_corners(corners)
        for corner in corners:
            supply[corner] = read_figures(folder / "supply" / corner / "run.log", SUPPLY_FIGURES)
            paths[corner] = read_figures(folder / "supply_paths" / corner / "run.log", path_names())
            check_totals(supply[corner], paths[corner], corner)
        text = record(corners, supply, paths, arguments.made_by)
    except RecordError as error:
        print(f"supply_record: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
