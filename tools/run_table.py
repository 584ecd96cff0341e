#!/usr/bin/env python3
# ==============================================================================
# run_table.py -- the table of make run
# ==============================================================================
"""The short table of `make run`, from what `signoff sim` left in its --out folder.

For the four combinations of range and pol: peak, peaking time, sensitivity
(full-scale peak over charge) and baseline, from the window bench's post.log.
For the two specified modes: ENC at 27 and 85 C, from spec/values.csv. It also
says which netlist each block came from, read from the cells.spice of every
run folder, and names the corner.

signoff sim exits non-zero while a row such as enc_a is missed, so success is
decided here, from the figures: exit 0 when every figure is there, both modes
of the function bench and all four combinations of the window bench are good,
and every run simulated the extracted CSA core. Otherwise the reasons go to
stderr and the exit status is 1.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_values  # noqa: E402
from channel_figures import WINDOW_CHARGE_FC  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
EXTRACTED = "extracted by the project"

BENCHES = ("function", "window", "enc_a", "enc_b")
CELLS = ("csa_core", "bias", "csa_bias", "shaper1", "biquad", "driver")
DRAWN = "csa_core"

# Range, pol and detector capacitance of each combination, as window.sp runs them
COMBINATIONS = (
    ("a_neg", "A", 0, "18.5 pF", "mode A"),
    ("a_pos", "A", 1, "18.5 pF", ""),
    ("b_neg", "B", 0, "40 pF", ""),
    ("b_pos", "B", 1, "40 pF", "mode B"),
)
PULSE_FIGURES = ("peak_mv", "peaking_ns", "sensitivity_mv_per_fc", "baseline_mv")

# The two specified modes, as enc_a.sp and enc_b.sp run them
ENC_ROWS = (
    ("enc_a", "mode A: range A, negative charge, 18.5 pF"),
    ("enc_b", "mode B: range B, positive charge, 40 pF"),
)
ENC_TEMPERATURES = (27, 85)


class RunError(Exception):
    pass


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
def read_values(path):
    """Rows of spec/values.csv as {(row, where): (value, unit)}."""
    try:
        return signoff_values.read_values(path)
    except signoff_values.ValuesError as error:
        raise RunError(str(error)) from None


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: {error}") from None


def read_figures(path):
    """Figures that a post script printed as `name = number` lines."""
    text = read_text(path)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise RunError(f"{path}, line {number}: {match['name']} = {match['value']!r} is not a number")
        if match["name"] in figures and figures[match["name"]] != value:
            raise RunError(f"{path}, line {number}: {match['name']} is printed twice with other values")
        figures[match["name"]] = value
    return figures


def cell_sources(path):
    """Where each cell of a run's cells.spice came from: extracted or schematic."""
    text = read_text(path)
    sources = {}
    for cell in CELLS:
        if re.search(rf"(?im)^\*\s*{cell}\s*,\s*{EXTRACTED}\s*$", text):
            sources[cell] = "extracted"
        elif re.search(rf"(?im)^\.subckt\s+{cell}\s", text):
            sources[cell] = "schematic"
    return sources


def corner_words(limits, corner):
    """The corner as the limits file defines it: process, supply, temperature."""
    try:
        table = tomllib.loads(Path(limits).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"{limits}: {error}")
    for entry in table.get("corner", []):
        if entry.get("name") == corner:
            try:
                return f"{entry['process']} devices, {float(entry['vdd']):.2f} V, {float(entry['temp']):g} C"
            except (KeyError, TypeError, ValueError) as error:
                raise RunError(f"{limits}: corner {corner} lacks a process, vdd or temp ({error})")
    raise RunError(f"{limits}: no corner {corner}")


# ------------------------------------------------------------------------------
# Gathering
# ------------------------------------------------------------------------------
def run_folders(spec, bench, corner):
    folder = spec / bench
    found = sorted(path for path in folder.glob(f"{corner}*")
                   if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
    return found


def gather(run, corner):
    """Every figure of the table, with None where one is missing, and the
    reasons that make the run fail."""
    spec = Path(run) / "spec"
    reasons = []

    values_path = spec / "values.csv"
    if values_path.is_file():
        values = read_values(values_path)
    else:
        values = {}
        reasons.append(f"{values_path} is missing: signoff sim wrote no table")

    def value(row, where, unit):
        found = values.get((row, where))
        if found is None or not math.isfinite(found[0]):
            reasons.append(f"{row} at {where} is missing from {values_path}")
            return None
        if found[1] != unit:
            raise RunError(f"{values_path}: {row} at {where} is in {found[1]!r}, expected {unit!r}")
        return found[0]

    # Pulses of the four combinations
    window_log = spec / "window" / corner / "post.log"
    window = read_figures(window_log) if window_log.is_file() else {}
    if not window_log.is_file():
        reasons.append(f"{window_log} is missing: the window bench did not run at {corner}")
    pulses = {}
    for name, *_ in COMBINATIONS:
        for figure in PULSE_FIGURES:
            number = window.get(f"window_{name}_{figure}")
            if number is None or not math.isfinite(number):
                if window_log.is_file():
                    reasons.append(f"window_{name}_{figure} is missing from {window_log}")
                number = None
            pulses[(name, figure)] = number

    # ENC of the two modes
    encs = {(row, temp): value(row, f"{corner} temp={temp}", "e") for row, _ in ENC_ROWS for temp in ENC_TEMPERATURES}

    # Verdicts of the function and window benches
    modes_ok = value("function", corner, "")
    combinations_ok = value("window_modes", corner, "")
    if modes_ok is not None and modes_ok < 2:
        reasons.append(f"function: {modes_ok:g} of 2 modes correct (see {spec / 'function' / corner / 'post.log'})")
    if combinations_ok is not None and combinations_ok < 4:
        reasons.append(f"window: {combinations_ok:g} of 4 combinations inside the SAR window (see {window_log})")

    # Which netlist each block came from, in every run folder
    sources = {}
    for bench in BENCHES:
        folders = run_folders(spec, bench, corner)
        if not folders:
            reasons.append(f"no run folder of bench {bench} at {corner} in {spec}")
        for folder in folders:
            path = folder / "cells.spice"
            if not path.is_file():
                reasons.append(f"{path} is missing")
                continue
            for cell, source in cell_sources(path).items():
                sources.setdefault(cell, set()).add(source)
            if cell_sources(path).get(DRAWN) != "extracted":
                reasons.append(f"{folder} did not simulate the extracted {DRAWN}")
    return {"pulses": pulses, "encs": encs, "modes_ok": modes_ok, "combinations_ok": combinations_ok,
            "sources": sources}, reasons


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def shown(number, form, unit):
    return "missing" if number is None else f"{number:{form}} {unit}"


def columns(rows, left):
    """Rows as lines, the first `left` columns flush left and the rest flush right."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) if index < left else cell.rjust(width)
                      for index, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def table(figures, corner, corner_text):
    lines = [f"make run: corner {corner} ({corner_text})"]
    sources = figures["sources"]
    extracted = [cell for cell in CELLS if sources.get(cell) == {"extracted"}]
    schematic = [cell for cell in CELLS if sources.get(cell) == {"schematic"}]
    if extracted == [DRAWN]:
        lines.append(f"netlist: CSA core ({DRAWN}) extracted from its layout, "
                     f"every other block ({', '.join(schematic)}) from its schematic")
    else:
        mixed = [cell for cell in CELLS if cell not in extracted + schematic]
        lines.append(f"netlist: extracted {', '.join(extracted) or 'none'}; schematic {', '.join(schematic) or 'none'}"
                     + (f"; unknown or mixed {', '.join(mixed)}" if mixed else ""))
    lines.append("")

    rows = [("range, pol", "charge", "peak", "peaking", "sensitivity", "baseline")]
    for name, range_name, pol, cdet, mode in COMBINATIONS:
        pulse = figures["pulses"]
        label = f"{range_name}, {pol} ({'positive' if pol else 'negative'})" + (f", {mode}" if mode else "")
        rows.append((label, f"{WINDOW_CHARGE_FC[name]:+g} fC on {cdet}",
                     shown(pulse[(name, "peak_mv")], ".1f", "mV"),
                     shown(pulse[(name, "peaking_ns")], ".1f", "ns"),
                     shown(pulse[(name, "sensitivity_mv_per_fc")], ".3f", "mV/fC"),
                     shown(pulse[(name, "baseline_mv")], "+.1f", "mV")))
    lines += columns(rows, 2)
    lines.append("sensitivity is the full-scale peak over its charge; baseline is outp - outn at rest")
    lines.append("")

    rows = [("ENC, .noise estimate",) + tuple(f"{temp} C" for temp in ENC_TEMPERATURES)]
    for row, words in ENC_ROWS:
        rows.append((words,) + tuple(shown(figures["encs"][(row, temp)], ".0f", "e") for temp in ENC_TEMPERATURES))
    lines += columns(rows, 1)
    lines.append("")

    def count(number, whole):
        return "missing" if number is None else f"{number:g} of {whole}"
    lines.append(f"function: {count(figures['modes_ok'], 2)} modes correct; "
                 f"SAR window: {count(figures['combinations_ok'], 4)} combinations inside")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", help="the --out folder of signoff sim (build/run)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "channel.limits.toml"),
                        help="limits file that defines the corner")
    parser.add_argument("--log", help="signoff sim's output, named in a failure")
    arguments = parser.parse_args(argv)
    try:
        corner_text = corner_words(arguments.limits, arguments.corner)
        figures, reasons = gather(arguments.run, arguments.corner)
    except RunError as error:
        print(f"run_table: {error}", file=sys.stderr)
        if arguments.log:
            print(f"run_table: the simulation's output is in {arguments.log}", file=sys.stderr)
        return 1
    print(table(figures, arguments.corner, corner_text))
    if reasons:
        for reason in reasons:
            print(f"run_table: {reason}", file=sys.stderr)
        if arguments.log:
            print(f"run_table: the simulation's output is in {arguments.log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
