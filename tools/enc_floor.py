#!/usr/bin/env python3
# ==============================================================================
# enc_floor.py -- ENC floor of the bare input pair
# ==============================================================================
"""ENC floor of the CSA input pair, the detector resistance and Rf alone.

benches/enc_floor.sp is run in ngspice at each case below, and its input noise,
input capacitance and gate current are weighed through an ideal CR-RC^4 shaper,
tau/(1 + s tau)^5 with tau = tp/4, for a charge on Ct = Cdet + Cin + Cf + 0.3 pF.
The table goes to stdout or to the file given by --out.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import enc  # noqa: E402

BOLTZMANN = 1.380649e-23
CR_RC4_PEAK = 4.0 ** 4 * math.exp(-4.0) / 24.0
DETECTOR_OHM = 70.0
STRAY = 0.3e-12
FMIN, FMAX = 100.0, 1e9

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# Peaking times are those of the channel at the same corner (pulse_a, pulse_b).

CASES = (
    # name                  process res    vdd   temp range cdet     cf        tp
    ("A, fast_hot, 85 C",   "ff",   "bcs", 1.32, 85,  "A",  18.5e-12, 0.505e-12, 132.5e-9),
    ("A, tt, 27 C",         "tt",   "typ", 1.20, 27,  "A",  18.5e-12, 0.505e-12, 155.6e-9),
    ("B, fast_hot, 85 C",   "ff",   "bcs", 1.32, 85,  "B",  40e-12,   2.525e-12, 243.5e-9),
    ("B, slow_cold, 85 C",  "ss",   "wcs", 1.14, 85,  "B",  40e-12,   2.525e-12, 352.3e-9),
    ("B, tt, 27 C",         "tt",   "typ", 1.20, 27,  "B",  40e-12,   2.525e-12, 292.3e-9),
)
LIMIT = {"A": 800.0, "B": 1300.0}

# Pair area and tail swept at the worst cases, L held
SWEEP_CASES = (0, 2)
SWEEP_WIDTHS = (3500.0, 5000.0, 7500.0, 11000.0)
SWEEP_TAILS = (1.72e-3, 2.3e-3)


# ------------------------------------------------------------------------------
# Noise through the ideal shaper
# ------------------------------------------------------------------------------

def shaper_weight(frequency, tp):
    """|tau/(1 + j w tau)^5|^2, the charge-to-output weight of a current."""
    tau = tp / 4.0
    return tau ** 2 / (1.0 + (2.0 * math.pi * frequency * tau) ** 2) ** 5


def enc_electrons(frequency, series, parallel, ct, tp):
    """ENC in electrons of a series voltage density and a parallel current
    density (arrays or scalars on the frequency grid) at the input."""
    frequency = np.asarray(frequency, dtype=float)
    series = np.broadcast_to(np.asarray(series, dtype=float), frequency.shape)
    parallel = np.broadcast_to(np.asarray(parallel, dtype=float), frequency.shape)
    if ct <= 0.0 or tp <= 0.0:
        raise enc.MeasureError(f"Ct {ct:g} F and tp {tp:g} s must be positive")
    current = (2.0 * math.pi * frequency * ct * series) ** 2 + parallel ** 2
    density = np.sqrt(current * shaper_weight(frequency, tp))
    power = enc.integrate_power(frequency, density, FMIN, FMAX)
    return math.sqrt(power) / CR_RC4_PEAK / enc.ELECTRON_CHARGE


def input_capacitance(frequency, current):
    """Mean of -Im(I)/omega over the sweep, with a 1 V ac drive."""
    capacitance = np.abs(current.imag) / (2.0 * math.pi * frequency)
    if np.any(capacitance <= 0.0):
        raise enc.MeasureError("the gate current has no capacitive part")
    return float(np.mean(capacitance))


def floor_parts(frequency, pair_density, gate_current, cin, rf, case):
    """ENC of the pair, the detector resistance and Rf, and their sum."""
    _, _, _, _, temp, _, cdet, cf, tp = case
    kelvin = temp + 273.15
    ct = cdet + cin + cf + STRAY
    pair = enc_electrons(frequency, pair_density,
                         math.sqrt(2.0 * enc.ELECTRON_CHARGE * gate_current), ct, tp)
    # The detector resistance lies between Cdet and the virtual ground, so its
    # noise drives Cdet alone.
    detector = enc_electrons(frequency, math.sqrt(4.0 * BOLTZMANN * kelvin * DETECTOR_OHM),
                             0.0, cdet, tp)
    feedback = enc_electrons(frequency, 0.0, math.sqrt(4.0 * BOLTZMANN * kelvin / rf), ct, tp)
    return {"pair": pair, "detector": detector, "rf": feedback,
            "floor": math.sqrt(pair ** 2 + detector ** 2 + feedback ** 2)}


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def header(case, arguments):
    _, process, res, vdd, temp, _, _, _, _ = case
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    fingers = int(round(arguments.width / arguments.finger))
    return "\n".join([
        f"* floor case at {process}, {res} resistors, {vdd} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".option seed=1 method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd} itail={arguments.tail:g} wpair={arguments.width:g}u "
        f"lpair={arguments.length:g}u ngpair={fingers}",
        ""])


def echoed(text, name):
    match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise enc.MeasureError(f"ngspice printed no {name}")
    try:
        return float(match.group(1))
    except ValueError:
        raise enc.MeasureError(f"ngspice printed {name} as {match.group(1)}") from None


def start_file():
    """ngspice start-up lines: one thread and the kit's compiled device models."""
    osdi = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) /
                   "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise enc.MeasureError("the kit's compiled device models are missing")
    return "\n".join(["set num_threads=1"] + [f"osdi '{path}'" for path in osdi]) + "\n"


def run_case(case, arguments, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(start_file())
    deck = Path(arguments.deck).resolve().read_text()
    title, body = deck.split("\n", 1)
    (folder / "run.sp").write_text(title + "\n" + header(case, arguments) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise enc.MeasureError(f"ngspice failed in {folder}")

    noise = enc.read_noise(folder / "input_noise.txt")
    ac = enc.read_ac(folder / "input_ac.txt")
    gate_current = echoed(result.stdout, "gate_current_a")
    unit = echoed(result.stdout, "rf_unit_ohm")
    drain = echoed(result.stdout, "drain_current_a")
    if abs(drain - arguments.tail / 2.0) > 0.1 * arguments.tail:
        raise enc.MeasureError(f"{case[0]}: the pair is unbalanced ({drain:g} A a side)")
    cin = input_capacitance(ac[0], ac[1])
    units = arguments.rf_a_units if case[5] == "A" else arguments.rf_b_units
    parts = floor_parts(noise[0], noise[1], gate_current, cin, unit * units, case)
    parts.update(cin=cin, rf_ohm=unit * units, gate_current=gate_current)
    return parts


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(rows, arguments):
    lines = [
        "| case | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | detector 70 Ohm (e) "
        "| Rf (e) | floor (e) | limit (e) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for case, parts in rows:
        lines.append(
            f"| {case[0]} | {case[8] * 1e9:.1f} | {parts['cin'] * 1e12:.2f} "
            f"| {parts['gate_current'] * 1e9:.2f} | {parts['rf_ohm'] * 1e-6:.3f} "
            f"| {parts['pair']:.0f} | {parts['detector']:.0f} | {parts['rf']:.0f} "
            f"| {parts['floor']:.0f} | {LIMIT[case[5]]:.0f} |")
    return "\n".join(lines)


def sweep(arguments):
    """Floor against pair width and tail at the cases of SWEEP_CASES."""
    header_line = "| case | tail (mA) | " + " | ".join(
        f"{width * arguments.length:g} um2" for width in SWEEP_WIDTHS) + " |"
    lines = [header_line, "|---|---|" + "---|" * len(SWEEP_WIDTHS)]
    for index in SWEEP_CASES:
        case = CASES[index]
        for tail in SWEEP_TAILS:
            cells = []
            for width in SWEEP_WIDTHS:
                varied = argparse.Namespace(**{**vars(arguments), "tail": tail, "width": width})
                folder = Path(arguments.work) / f"sweep{index}_{tail * 1e3:g}_{width:g}"
                parts = run_case(case, varied, folder)
                cells.append(f"{parts['pair']:.0f} / {parts['floor']:.0f}")
            lines.append(f"| {case[0]} | {tail * 1e3:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--deck", default="benches/enc_floor.sp")
    parser.add_argument("--work", default="build/enc_floor")
    parser.add_argument("--tail", type=float, default=1.72e-3, help="tail current, A")
    parser.add_argument("--width", type=float, default=5040.0, help="pair width a device, um")
    parser.add_argument("--length", type=float, default=0.2, help="pair length, um")
    parser.add_argument("--finger", type=float, default=10.0, help="finger width, um")
    parser.add_argument("--rf-a-units", type=float, default=4.0,
                        help="range-A Rf in rhigh units of 0.5 by 231.5 um")
    parser.add_argument("--rf-b-units", type=float, default=8.0 / 7.0,
                        help="range-B Rf in the same units")
    parser.add_argument("--out", help="markdown file for the table")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    try:
        rows = [(case, run_case(case, arguments, Path(arguments.work) / f"case{index}"))
                for index, case in enumerate(CASES)]
        swept = sweep(arguments)
    except (enc.MeasureError, OSError) as error:
        print(f"enc_floor: {error}", file=sys.stderr)
        return 2
    text = table(rows, arguments)
    print(text + "\n\n" + swept)
    if arguments.out:
        Path(arguments.out).write_text(record(text, swept, arguments))
    return 0


def record(text, swept, arguments):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    fingers = int(round(arguments.width / arguments.finger))
    return "\n".join([
        "# ENC floor of the input pair",
        "",
        "Written by `make enc-floor` (tools/enc_floor.py running benches/enc_floor.sp in ngspice) "
        f"on commit {commit}. This file is generated; rerun the target after a change of the pair, "
        "its tail or the peaking times.",
        "",
        f"The pair is two sg13_lv_pmos of W {arguments.width:g} um and L {arguments.length:g} um "
        f"({fingers} fingers) on an ideal tail of {arguments.tail * 1e3:g} mA, with ideal drain "
        "sources. Its input noise comes from .noise, its input capacitance from an ac run (1 to "
        "10 MHz) and its gate current adds 2qIg. The detector resistance drives Cdet, Rf is the "
        f"kit's rhigh string at the corner ({arguments.rf_a_units:g} units in range A, "
        f"{arguments.rf_b_units:g} in range B), and the shaper is an ideal CR-RC^4 at the channel's "
        "own peaking time for that corner. Figures are in electrons rms.",
        "",
        text,
        "",
        f"The pair alone and the floor (pair / floor) for other pair areas at L {arguments.length:g} um "
        "and for two tails, at the two worst cases above:",
        "",
        swept,
        ""])


if __name__ == "__main__":
    sys.exit(main())
