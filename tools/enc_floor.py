#!/usr/bin/env python3
# ==============================================================================
# enc_floor.py -- ENC floor of the input pair, sinks and loads
# ==============================================================================
"""ENC floor of the CSA input pair, its folding sinks and loads, the detector
resistance and Rf.

At each locked corner and at 27 C and 85 C, benches/enc_floor_op.sp takes the
channel's own operating point (csa_core extracted) for the tail, sink and load
currents and the fold voltage. benches/enc_floor.sp then runs the pair, the
sinks and the loads alone at those currents, and their input noise, input
capacitance and gate current are weighed through an ideal CR-RC^4 shaper,
tau/(1 + s tau)^5 with tau = tp/4, for a charge on Ct = Cdet + Cin + Cf + 0.3 pF.
The peaking times come from a pulse_a and pulse_b run of the channel at the
same corner and temperature (its values.csv).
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
import channel_figures  # noqa: E402
import enc  # noqa: E402
import signoff_values  # noqa: E402

BOLTZMANN = 1.380649e-23
CR_RC4_PEAK = 4.0 ** 4 * math.exp(-4.0) / 24.0
DETECTOR_OHM = 70.0
STRAY = 0.3e-12
FMIN, FMAX = 100.0, 1e9
SATURATION_MARGIN = 0.05
INPUT_ERROR_MAX = 0.02
LOWEST_SUPPLY_CASE = ("fast_hot_low", 85)

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

CORNERS = (
    # name            process  res    vdd
    ("tt",            "tt",    "typ", 1.20),
    ("slow_cold",     "ss",    "wcs", 1.14),
    ("fast_hot",      "ff",    "bcs", 1.32),
    ("fast_hot_low",  "ff",    "bcs", 1.14),
)
TEMPS = (27, 85)
RANGES = (
    # range  cdet      cf         limit
    ("A",    18.5e-12, 0.505e-12, 800.0),
    ("B",    40e-12,   2.525e-12, 1300.0),
)
LIMIT = {name: limit for name, _, _, limit in RANGES}

CELLS = ("ip/bias.spice", "ip/csa_bias.spice", "ip/shaper1.spice", "ip/biquad.spice",
         "ip/driver.spice", "ip/channel.spice", "benches/fixtures/detector.spice",
         "benches/fixtures/sar_load.spice", "benches/fixtures/channel_bench.spice")

# Device groups of the floor deck's noise
GROUPS = (
    ("pair", re.compile(r"^xm(in|ref)$")),
    ("sinks", re.compile(r"^(xms[xm]|rs[xm])$")),
    ("loads", re.compile(r"^(xml[xm]|rl[xm])$")),
)
DEVICE_TOTAL = re.compile(r"^onoise_(?:n\.)?([a-z0-9_]+?)(?:\.nsg13_lv_[np]mos|\.nr1)?$")
DEVICE_PART = re.compile(r"_(thermal|1overf)$")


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


def floor_parts(frequency, pair_density, gate_current, cin, rf, case, sinks=0.0, loads=0.0):
    """ENC of the pair, the sinks, the loads, the detector resistance and Rf,
    and their sum. Sink and load noise are input-referred voltage densities."""
    _, _, _, _, temp, _, cdet, cf, tp = case
    kelvin = temp + 273.15
    ct = cdet + cin + cf + STRAY
    pair = enc_electrons(frequency, pair_density,
                         math.sqrt(2.0 * enc.ELECTRON_CHARGE * gate_current), ct, tp)
    sink = enc_electrons(frequency, sinks, 0.0, ct, tp)
    load = enc_electrons(frequency, loads, 0.0, ct, tp)
    # The detector resistance lies between Cdet and the virtual ground, so its
    # noise drives Cdet alone.
    detector = enc_electrons(frequency, math.sqrt(4.0 * BOLTZMANN * kelvin * DETECTOR_OHM),
                             0.0, cdet, tp)
    feedback = enc_electrons(frequency, 0.0, math.sqrt(4.0 * BOLTZMANN * kelvin / rf), ct, tp)
    return {"pair": pair, "sinks": sink, "loads": load, "detector": detector, "rf": feedback,
            "floor": math.sqrt(pair ** 2 + sink ** 2 + load ** 2 + detector ** 2 + feedback ** 2)}


def group_densities(names, values):
    """Input-referred noise density of each device group of the floor deck."""
    if names[0] != "frequency" or "onoise_spectrum" not in names or "inoise_spectrum" not in names:
        raise enc.MeasureError("the raw file holds no input and output noise spectra")
    output = values[:, names.index("onoise_spectrum")]
    gain = output / values[:, names.index("inoise_spectrum")]
    power = {group: np.zeros(len(output)) for group, _ in GROUPS}
    other = np.zeros(len(output))
    for index, name in enumerate(names):
        match = DEVICE_TOTAL.match(name)
        if not match or name == "onoise_spectrum" or DEVICE_PART.search(name):
            continue
        group = next((group for group, pattern in GROUPS if pattern.match(match.group(1))), None)
        if group:
            power[group] += values[:, index] ** 2
        else:
            other += values[:, index] ** 2
    summed = sum(power.values()) + other
    if np.any(np.abs(summed / output ** 2 - 1.0) > 0.05):
        raise enc.MeasureError("the device spectra do not add up to the output noise")
    if np.any(other > 0.01 * output ** 2):
        raise enc.MeasureError("the bias replicas add more than 1 % of the output noise")
    return {group: np.sqrt(value) / gain for group, value in power.items()}


# ------------------------------------------------------------------------------
# Inputs from the channel
# ------------------------------------------------------------------------------

def read_peaking(path):
    """Peaking times in s by (range, corner, temperature) from a values.csv."""
    try:
        values = signoff_values.read_values(path)
    except signoff_values.ValuesError as error:
        raise enc.MeasureError(f"peaking times {error}") from None
    times = {}
    for (row, where), (value, unit) in values.items():
        match = re.fullmatch(r"(\w+) temp=(-?\d+(?:\.\d*)?)", where)
        if row not in ("peaking_a", "peaking_b") or not match:
            continue
        times[(row[-1].upper(), match.group(1), round(float(match.group(2))))] = value * 1e-9
    missing = [f"{name} {corner} {temp} C" for name, *_ in RANGES for corner, *_ in CORNERS
               for temp in TEMPS if (name, corner, temp) not in times]
    if missing:
        raise enc.MeasureError(f"peaking times {path}: none for " + ", ".join(missing))
    return times


def degeneration(operating):
    """Sink and load degeneration in ohms: the drawn drop and the saturation
    margin above the least allowed at the lowest-supply case, over its current."""
    point = operating[LOWEST_SUPPLY_CASE]
    sink = (point["sink_drop_v"] + point["sink_margin_v"] - SATURATION_MARGIN) / point["sink_current_a"]
    load = (point["load_margin_v"] - SATURATION_MARGIN) / point["load_current_a"]
    if sink <= 0.0 or load < 0.0:
        raise enc.MeasureError(f"no headroom for degeneration at {LOWEST_SUPPLY_CASE[0]} "
                               f"(sink {sink:g} ohm, load {load:g} ohm)")
    return sink, max(load, 1e-3)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"


def corner_lines(corner, temp):
    _, process, res, vdd = corner
    models = models_folder()
    return [
        f"* floor case at {process}, {res} passives, {vdd} V, {temp} C",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{res}",
        f".lib {models}/cornerHBT.lib hbt_{res}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1 method=gear reltol=1e-4",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]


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


def run_ngspice(deck, lines, folder):
    """Runs a deck with lines after its title, and returns ngspice's output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(start_file())
    title, body = Path(deck).resolve().read_text().split("\n", 1)
    (folder / "run.sp").write_text("\n".join([title] + lines) + "\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise enc.MeasureError(f"ngspice failed in {folder}")
    return result.stdout


OPERATING_NAMES = ("tail_current_a", "sink_current_a", "load_current_a", "fold_v", "input_v", "sink_drop_v",
                   "sink_margin_v", "load_margin_v", "input_error_v")


def run_operating_point(corner, temp, arguments, folder):
    root = Path.cwd()
    cells = [root / arguments.netlist] + [root / cell for cell in CELLS]
    lines = corner_lines(corner, temp) + [f".include {cell}" for cell in cells]
    output = run_ngspice(arguments.op_deck, lines, folder)
    point = {name: echoed(output, name) for name in OPERATING_NAMES}
    if point["input_error_v"] > INPUT_ERROR_MAX:
        raise enc.MeasureError(f"{corner[0]}, {temp} C: the CSA input sits "
                               f"{point['input_error_v']:g} V from vref, so the operating point failed")
    return point


def run_case(corner, temp, point, resistors, arguments, folder):
    """Noise, input capacitance and gate current of the floor deck at one corner."""
    fingers = int(round(arguments.width / arguments.finger))
    lines = corner_lines(corner, temp) + [
        f".param itail={point['tail_current_a']:.6g} wpair={arguments.width:g}u "
        f"lpair={arguments.length:g}u ngpair={fingers}",
        f".param isink={point['sink_current_a']:.6g} wsink=888u lsink=0.5u ngsink=222 "
        f"rsink={resistors[0]:.6g}",
        f".param iload={point['load_current_a']:.6g} wload=400u lload=1u ngload=40 "
        f"rload={resistors[1]:.6g}",
        f".param vfold={point['fold_v']:.6g} vinput={point['input_v']:.6g}",
    ]
    output = run_ngspice(arguments.deck, lines, folder)
    drain = echoed(output, "drain_current_a")
    if abs(drain - point["tail_current_a"] / 2.0) > 0.05 * point["tail_current_a"]:
        raise enc.MeasureError(f"{corner[0]}, {temp} C: the pair is unbalanced ({drain:g} A a side)")
    for name in ("sink_current_a", "load_current_a"):
        if abs(echoed(output, name) / point[name] - 1.0) > 0.05:
            raise enc.MeasureError(f"{corner[0]}, {temp} C: {name} {echoed(output, name):g} A "
                                   f"against {point[name]:g} A in the channel")
    names, values = channel_figures.read_ascii_raw(folder / "floor_devices.raw")
    densities = group_densities(names, values)
    # The raw file rounds the sweep's ends, so the grid comes from the noise file.
    frequency, _ = enc.read_noise(folder / "input_noise.txt")
    if len(frequency) != len(values) or np.any(np.abs(values[:, 0] / frequency - 1.0) > 1e-6):
        raise enc.MeasureError(f"{folder}: the raw file and the noise file have different grids")
    ac = enc.read_ac(folder / "input_ac.txt")
    return {"frequency": frequency, "densities": densities,
            "gate_current": echoed(output, "gate_current_a"),
            "unit_ohm": echoed(output, "rf_unit_ohm"),
            "cin": input_capacitance(ac[0], ac[1])}


def weigh(run, corner, temp, range_row, tp, arguments):
    name, cdet, cf, _ = range_row
    units = arguments.rf_a_units if name == "A" else arguments.rf_b_units
    rf = run["unit_ohm"] * units
    case = (corner[0], corner[1], corner[2], corner[3], temp, name, cdet, cf, tp)
    densities = run["densities"]
    parts = floor_parts(run["frequency"], densities["pair"], run["gate_current"], run["cin"], rf, case,
                        densities["sinks"], densities["loads"])
    parts.update(cin=run["cin"], rf_ohm=rf, gate_current=run["gate_current"], tp=tp)
    return parts


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def operating_table(operating):
    lines = ["| corner | temp (C) | tail (mA) | sink (mA) | load (mA) | input (V) | fold (V) | sink drop (V) "
             "| sink margin (mV) | load margin (mV) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp), point in operating.items():
        lines.append(
            f"| {corner} | {temp} | {point['tail_current_a'] * 1e3:.3f} | {point['sink_current_a'] * 1e3:.3f} "
            f"| {point['load_current_a'] * 1e3:.3f} | {point['input_v']:.3f} | {point['fold_v']:.3f} "
            f"| {point['sink_drop_v']:.3f} "
            f"| {point['sink_margin_v'] * 1e3:.1f} | {point['load_margin_v'] * 1e3:.1f} |")
    return "\n".join(lines)


def floor_table(rows):
    lines = ["| range | corner | temp (C) | tp (ns) | Cin (pF) | Ig (nA) | Rf (Mohm) | pair (e) | sinks (e) "
             "| loads (e) | detector (e) | Rf (e) | floor (e) | limit (e) | room (e) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (name, corner, temp), parts in rows:
        limit = LIMIT[name]
        room = math.sqrt(limit ** 2 - parts["floor"] ** 2) if parts["floor"] < limit else None
        lines.append(
            f"| {name} | {corner} | {temp} | {parts['tp'] * 1e9:.1f} | {parts['cin'] * 1e12:.2f} "
            f"| {parts['gate_current'] * 1e9:.2f} | {parts['rf_ohm'] * 1e-6:.3f} | {parts['pair']:.0f} "
            f"| {parts['sinks']:.0f} | {parts['loads']:.0f} | {parts['detector']:.0f} | {parts['rf']:.0f} "
            f"| {parts['floor']:.0f} | {limit:.0f} | {'none' if room is None else f'{room:.0f}'} |")
    return "\n".join(lines)


def build_parser():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--peaking", required=True, help="values.csv of a pulse_a and pulse_b run")
    parser.add_argument("--deck", default="benches/enc_floor.sp")
    parser.add_argument("--op-deck", default="benches/enc_floor_op.sp")
    parser.add_argument("--netlist", default="build/extracted/csa_core.merged.spice")
    parser.add_argument("--work", default="build/enc_floor")
    parser.add_argument("--width", type=float, default=5040.0, help="pair width a device, um")
    parser.add_argument("--length", type=float, default=0.2, help="pair length, um")
    parser.add_argument("--finger", type=float, default=10.0, help="finger width, um")
    parser.add_argument("--rf-a-units", type=float, default=4.0,
                        help="range-A Rf in rhigh units of 0.5 by 231.5 um")
    parser.add_argument("--rf-b-units", type=float, default=8.0 / 7.0,
                        help="range-B Rf in the same units")
    parser.add_argument("--out", help="markdown file for the record")
    return parser


def main(argv=None):
    arguments = build_parser().parse_args(argv)
    work = Path(arguments.work)
    try:
        if not Path(arguments.netlist).is_file():
            raise enc.MeasureError(f"{arguments.netlist} is missing; make extract writes it")
        peaking = read_peaking(arguments.peaking)
        operating = {(corner[0], temp): run_operating_point(corner, temp, arguments,
                                                            work / f"op_{corner[0]}_{temp}")
                     for corner in CORNERS for temp in TEMPS}
        resistors = degeneration(operating)
        rows = []
        for corner in CORNERS:
            for temp in TEMPS:
                run = run_case(corner, temp, operating[(corner[0], temp)], resistors, arguments,
                               work / f"floor_{corner[0]}_{temp}")
                for range_row in RANGES:
                    tp = peaking[(range_row[0], corner[0], temp)]
                    rows.append(((range_row[0], corner[0], temp),
                                 weigh(run, corner, temp, range_row, tp, arguments)))

        # Currents of tt and 27 C at fast_hot and 85 C
        flat_corner = next(corner for corner in CORNERS if corner[0] == "fast_hot")
        currents = ("tail_current_a", "sink_current_a", "load_current_a")
        flat_point = dict(operating[("fast_hot", 85)], **{name: operating[("tt", 27)][name] for name in currents})
        flat_run = run_case(flat_corner, 85, flat_point, resistors, arguments, work / "floor_flat")
        flat = [((range_row[0], "fast_hot", 85),
                 weigh(flat_run, flat_corner, 85, range_row, peaking[(range_row[0], "fast_hot", 85)], arguments))
                for range_row in RANGES]
    except (enc.MeasureError, OSError) as error:
        print(f"enc_floor: {error}", file=sys.stderr)
        return 2
    rows.sort(key=lambda row: row[0][0])
    text = record(operating_table(operating), floor_table(rows), floor_table(flat), resistors,
                  operating[("tt", 27)], arguments)
    print(text)
    if arguments.out:
        Path(arguments.out).write_text(text)
    return 0


def record(operating, floors, flat, resistors, typical, arguments):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    fingers = int(round(arguments.width / arguments.finger))
    return "\n".join([
        "# ENC floor of the input pair, sinks and loads",
        "",
        "Written by `make enc-floor` (tools/enc_floor.py running benches/enc_floor_op.sp and "
        f"benches/enc_floor.sp in ngspice) on commit {commit}. This file is generated; rerun the target "
        "after a change of the CSA core, its bias or the peaking times.",
        "",
        "## 1 Operating point of the channel",
        "",
        "The currents and the input and fold voltages below come from the operating point of the whole channel "
        f"with csa_core extracted ({arguments.netlist}), range A, negative charge, at every locked corner "
        "and at 27 C and 85 C. The margins are drain-source voltage above saturation.",
        "",
        operating,
        "",
        "## 2 Floor",
        "",
        f"The pair is two sg13_lv_pmos of W {arguments.width:g} um and L {arguments.length:g} um "
        f"({fingers} fingers) on an ideal tail of the channel's current at that corner and temperature, "
        "with its gates at the channel's input voltage. Each fold node, held at the channel's fold voltage, carries a drawn sink (888/0.5 um) and a "
        "drawn load (400/1 um) at the channel's currents, with ideal resistors as their degeneration "
        "and noiseless gate bias. The degeneration is the most that 1.14 V allows at the locked corners: "
        "each device takes its drawn drop plus its idle margin above the 50 mV saturation row at "
        f"fast_hot_low and 85 C, which gives {resistors[0]:.1f} ohm a sink and {resistors[1]:.1f} ohm "
        "a load at every corner. The cascodes and the booster are left out. Input noise comes from .noise, "
        "the input capacitance from an ac run (1 to 10 MHz), and the gate current adds 2qIg. The detector "
        "resistance drives Cdet, Rf is the kit's rhigh string at the corner "
        f"({arguments.rf_a_units:g} units in range A, {arguments.rf_b_units:g} in range B), and the "
        "shaper is an ideal CR-RC^4 at the channel's own peaking time for that corner and temperature "
        "(pulse_a and pulse_b). Room is the quadrature difference between the limit and the floor, which "
        "is all that the cascodes, the booster, the bias lines and the later stages may add. Figures "
        "are in electrons rms.",
        "",
        floors,
        "",
        "## 3 Current flat over temperature",
        "",
        f"The same floor at fast_hot and 85 C with the tail, sink and load currents held at their tt, "
        f"27 C values ({typical['tail_current_a'] * 1e3:.3f} mA tail) and every voltage as at fast_hot, "
        "as a bias current flat over temperature would give:",
        "",
        flat,
        ""])


if __name__ == "__main__":
    sys.exit(main())
