#!/usr/bin/env python3
# ==============================================================================
# run_model.py -- runner of the real-number channel model
# ==============================================================================
"""Run the real-number channel model (model/channel_model.sv) under Icarus.

The command line runs one hit from a parameter file and writes the waveform
as "time_s out_diff_v" lines, with its peak and peaking time on stdout.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import warnings
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "channel_model.sv", ROOT / "model" / "run_top.sv")
SIMULATION = "channel_model.vvp"

MODEL_KEYS = (
    "baseline_v",
    "csa_gain_v_per_c",
    "csa_tau_feedback_s",
    "csa_tau_rise_s",
    "csa_clip_low_v",
    "csa_clip_high_v",
    "pz_tau_zero_s",
    "pz_tau_pole_s",
    "shaper1_gain",
    "shaper1_tau_s",
    "biquad_gain",
    "biquad_f0_hz",
    "biquad_q",
    "biquad_tau_s",
    "driver_gain",
    "driver_tau_s",
    "driver_tau2_s",
    "noise_parallel_a_rthz",
    "noise_series_v_rthz",
)
CLIP_EVENTS = re.compile(r"^csa_clip_events = (\d+)$", re.M)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} = {value!r} is not a number")
    if not math.isfinite(number):
        raise ModelError(f"{name} = {value!r} is not finite")
    return number


def model_plusargs(params):
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise ModelError("parameters missing: " + ", ".join(missing))
    return [f"+{key}={finite(key, params[key])!r}" for key in MODEL_KEYS]


def read_params(path):
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}")
    if not isinstance(params, dict):
        raise ModelError(f"{path}: not a JSON object")
    return params


def write_hits(path, hits):
    lines = []
    for time_s, charge_c in sorted(hits, key=lambda hit: hit[0]):
        lines.append(f"{finite('hit time', time_s)!r} {finite('hit charge', charge_c)!r}\n")
    Path(path).write_text("".join(lines))


# ------------------------------------------------------------------------------
# Compile and run
# ------------------------------------------------------------------------------
def compile_model(workdir):
    """Compile once a work folder, again only when a source is newer."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    simulation = workdir / SIMULATION
    if simulation.exists() and all(simulation.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return simulation
    result = subprocess.run(["iverilog", "-g2012", "-s", "run_top", "-o", str(simulation), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not simulation.exists():
        simulation.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return simulation


def read_output(path, expected_rows, columns=2):
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"model output {path}: {error}")
    if data.shape != (expected_rows, columns):
        raise ModelError(f"model output {path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected {expected_rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"model output {path}: a value is not finite")
    return data


def simulate(params, hits, duration_s, workdir, dt_s=0.25e-9, seed=1, noise=False, record_every=1,
             probe=False):
    """One model run: {"time", "out", "clip_events"}, and with probe also the
    CSA output "csa" and its clip flag "clipped"."""
    workdir = Path(workdir)
    plusargs = model_plusargs(params)
    dt_s = finite("dt_s", dt_s)
    duration_s = finite("duration_s", duration_s)
    if dt_s <= 0 or duration_s < dt_s:
        raise ModelError(f"dt {dt_s:g} s and duration {duration_s:g} s do not make a run")
    if int(record_every) != record_every or record_every < 1:
        raise ModelError(f"record_every = {record_every!r} is not a whole number of steps")
    if int(seed) != seed or seed < 0:
        raise ModelError(f"seed = {seed!r} is not a whole number")

    simulation = compile_model(workdir)
    hits_path = workdir / "hits.txt"
    out_path = workdir / "out.txt"
    probe_path = workdir / "probe.txt"
    write_hits(hits_path, hits)
    for path in (out_path, probe_path):
        path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(simulation), *plusargs, f"+dt={dt_s!r}", f"+duration={duration_s!r}",
               f"+seed={int(seed)}", f"+noise={int(bool(noise))}", f"+hits={hits_path}", f"+out={out_path}",
               f"+record_every={int(record_every)}"]
    if probe:
        command.append(f"+probe={probe_path}")
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"model run failed:\n{log}")
    match = CLIP_EVENTS.search(result.stdout)
    if not match:
        raise ModelError(f"model run ended without its clip count:\n{log}")

    steps = int(round(duration_s / dt_s))
    rows = (steps - 1) // int(record_every) + 1
    data = read_output(out_path, rows)
    record = {"time": data[:, 0], "out": data[:, 1], "clip_events": int(match.group(1))}
    if probe:
        csa = read_output(probe_path, rows, 3)
        record["csa"] = csa[:, 1]
        record["clipped"] = csa[:, 2]
    return record


def run(params, hits, duration_s, workdir, dt_s=0.25e-9, seed=1, noise=False, record_every=1):
    """Time and differential output of one model run, as numpy arrays."""
    record = simulate(params, hits, duration_s, workdir, dt_s, seed, noise, record_every)
    return record["time"], record["out"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--params", required=True, help="parameter file (JSON)")
    parser.add_argument("--charge", required=True, type=float, help="hit charge in C, signed")
    parser.add_argument("--hit-time", type=float, default=200e-9, help="s")
    parser.add_argument("--duration", type=float, default=3.2e-6, help="s")
    parser.add_argument("--dt", type=float, default=0.25e-9, help="s")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--noise", action="store_true")
    parser.add_argument("--workdir", default="build/model/run")
    parser.add_argument("--out", required=True, help="waveform file")
    arguments = parser.parse_args(argv)

    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import enc

    try:
        params = read_params(arguments.params)
        time, value = run(params, [(arguments.hit_time, arguments.charge)], arguments.duration, arguments.workdir,
                          arguments.dt, arguments.seed, arguments.noise)
        sign = 1 if value[np.argmax(np.abs(value - value[0]))] > value[0] else -1
        shape = enc.measure_pulse(time, value, arguments.hit_time, sign)
    except (ModelError, enc.MeasureError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1
    np.savetxt(arguments.out, np.column_stack([time, value]), fmt="%.10e")
    print(f"peak_v = {sign * shape['peak']:.6g}")
    print(f"peaking_ns = {shape['peaking'] * 1e9:.6g}")
    print(f"baseline_v = {shape['baseline']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
