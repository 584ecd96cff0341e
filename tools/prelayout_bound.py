#!/usr/bin/env python3
# ==============================================================================
# prelayout_bound.py -- pre_layout bound of the extracted CSA core
# ==============================================================================
"""Upper bound of the extracted core's gate coupling, by pre_layout=1.

`prepare` writes a copy of the merged extraction with pre_layout=1 on every
MOS, so that the kit's model puts back its gate-to-contact estimate. `record`
reads the values.csv of two runs of the same rows, on the extraction as signed
off and on that copy, checks in each run's netlist that every csa_core MOS
carries the intended pre_layout, and writes the table.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import signoff_values  # noqa: E402

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
ROWS = (
    # row                figure   limit  kind
    ("enc_a",            "e",     800,   "max"),
    ("enc_b",            "e",     1300,  "max"),
    ("csa_phase_margin", "deg",   55,    "min"),
)
CORNERS = ("tt", "slow_cold", "fast_hot", "fast_hot_low")
PRE_LAYOUT = re.compile(r"(?<=\s)pre_layout=(\S+)", re.IGNORECASE)


class BoundError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist copy
# ------------------------------------------------------------------------------

def is_mos(words):
    return len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS


def with_pre_layout(text, setting):
    """The netlist with pre_layout=setting on every MOS line, and their count."""
    lines, count = [], 0
    for line in text.splitlines():
        if is_mos(line.split()):
            if len(PRE_LAYOUT.findall(line)) != 1:
                raise BoundError(f"MOS line without exactly one pre_layout: {line!r}")
            line = PRE_LAYOUT.sub(f"pre_layout={setting}", line)
            count += 1
        lines.append(line)
    if not count:
        raise BoundError("no MOS line in the netlist")
    return "\n".join(lines) + "\n", count


def core_settings(text):
    """pre_layout of each MOS inside .subckt csa_core of a run's netlist."""
    settings, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "csa_core"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and is_mos(words):
            found = PRE_LAYOUT.findall(line)
            settings.append(found[0] if len(found) == 1 else None)
    if not settings:
        raise BoundError("no csa_core MOS in the run's netlist")
    return settings


def check_runs(folder, setting):
    """Number of runs and of csa_core MOS a run whose netlist holds pre_layout=setting."""
    netlists = sorted(Path(folder).glob("spec/*/*/cells.spice"))
    if not netlists:
        raise BoundError(f"no run netlist under {folder}/spec")
    counts = set()
    for path in netlists:
        settings = core_settings(path.read_text())
        wrong = [value for value in settings if value != setting]
        if wrong:
            raise BoundError(f"{path}: {len(wrong)} of {len(settings)} csa_core MOS without pre_layout={setting}")
        counts.add(len(settings))
    return len(netlists), sorted(counts)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_values(path):
    """Figures by (row, where) from a values.csv."""
    try:
        return {key: value for key, (value, unit) in signoff_values.read_values(path).items()}
    except signoff_values.ValuesError as error:
        raise BoundError(str(error)) from None


def pair_up(layout, bound):
    """Rows of (row, where, as extracted, bound); every figure must have its pair."""
    rows = []
    for name, unit, limit, kind in ROWS:
        places = sorted({where for row, where in layout if row == name} |
                        {where for row, where in bound if row == name},
                        key=lambda where: (CORNERS.index(where.split()[0]) if where.split()[0] in CORNERS
                                           else len(CORNERS), where))
        if not places:
            raise BoundError(f"no figure of {name} in either run")
        for where in places:
            if where.split()[0] not in CORNERS:
                raise BoundError(f"{name} at {where}: not a locked corner")
            if (name, where) not in layout or (name, where) not in bound:
                side = "the extraction" if (name, where) not in layout else "the bound"
                raise BoundError(f"{name} at {where}: no figure on {side}")
            rows.append((name, where, layout[(name, where)], bound[(name, where)], unit, limit, kind))
    missing = [f"{name} at {corner}" for name, *_ in ROWS for corner in CORNERS
               if not any(row[0] == name and row[1].split()[0] == corner for row in rows)]
    if missing:
        raise BoundError("no figure for " + ", ".join(missing))
    return rows


def holds(value, limit, kind):
    return value <= limit if kind == "max" else value >= limit


def worst(rows, name):
    """The row of name whose bound figure is worst against its limit."""
    chosen = [row for row in rows if row[0] == name]
    return max(chosen, key=lambda row: row[3]) if chosen[0][6] == "max" else min(chosen, key=lambda row: row[3])


def table(rows):
    lines = ["| row | where | extracted, pre_layout=0 | bound, pre_layout=1 | change | limit | bound holds |",
             "|---|---|---|---|---|---|---|"]
    for name, where, layout, bound, unit, limit, kind in rows:
        sign = "at most" if kind == "max" else "at least"
        lines.append(f"| {name} | {where} | {layout:.1f} {unit} | {bound:.1f} {unit} | {bound - layout:+.1f} {unit} "
                     f"| {sign} {limit} {unit} | {'yes' if holds(bound, limit, kind) else 'no'} |")
    return "\n".join(lines)


def summary(rows):
    lines = ["| row | worst bound | where | extracted there |", "|---|---|---|---|"]
    for name, *_ in ROWS:
        row = worst(rows, name)
        lines.append(f"| {name} | {row[3]:.1f} {row[4]} | {row[1]} | {row[2]:.1f} {row[4]} |")
    return "\n".join(lines)


def record(layout_folder, bound_folder, checked):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = pair_up(read_values(Path(layout_folder) / "spec/values.csv"),
                   read_values(Path(bound_folder) / "spec/values.csv"))
    return "\n".join([
        "# pre_layout bound of the extracted CSA core",
        "",
        "Written by `make prelayout-bound` (tools/prelayout_bound.py) on commit "
        f"{commit}. This file is generated; rerun the target after a change of the CSA core or its "
        "extraction.",
        "",
        "The sign-off simulates csa_core's merged extraction with pre_layout=0 on every MOS, so the kit's "
        "model leaves out its gate-to-contact estimate, and Magic's capacitance extraction does not add "
        "that coupling back. The same rows were run on the same extraction with pre_layout=1 on every MOS "
        "(`signoff sim` of the channel configuration with csa_core_netlist pointing at the copy), which "
        "bounds the true figure from the other side. Every other block is simulated from its schematic. "
        f"The run netlists hold pre_layout=0 on every csa_core MOS in {checked[0][0]} runs and "
        f"pre_layout=1 on every one in {checked[1][0]} runs ({', '.join(map(str, checked[1][1]))} "
        "devices a run).",
        "",
        "The worst bound of each row is given below.",
        "",
        summary(rows),
        "",
        "Every figure is given below, the ENC rows at 27 C and 85 C and the CSA loop margin at 0 and "
        "40 pF in both ranges.",
        "",
        table(rows),
        ""])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("prepare", help="copy of a netlist with pre_layout=1 on every MOS")
    command.add_argument("source")
    command.add_argument("target")
    command = commands.add_parser("record", help="table of the two runs")
    command.add_argument("layout", help="output folder of the run on the extraction")
    command.add_argument("bound", help="output folder of the run with pre_layout=1")
    command.add_argument("--out", help="markdown file for the record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "prepare":
            text, count = with_pre_layout(Path(arguments.source).read_text(), 1)
            Path(arguments.target).write_text(text)
            print(f"prelayout_bound: pre_layout=1 on {count} MOS, written to {arguments.target}")
            return 0
        checked = (check_runs(arguments.layout, "0"), check_runs(arguments.bound, "1"))
        text = record(arguments.layout, arguments.bound, checked)
    except (OSError, BoundError) as error:
        print(f"prelayout_bound: {error}", file=sys.stderr)
        return 2
    print(text)
    if arguments.out:
        Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
