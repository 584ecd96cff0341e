#!/usr/bin/env python3
# ==============================================================================
# model_sweeps.py -- linearity and pile-up records of the channel model
# ==============================================================================
"""Linearity and pile-up records from the real-number channel model.

linearity  peak against charge in both ranges up to twice full scale, noise
           off, with the best line through zero, the integral nonlinearity up
           to full scale and the charge where the output leaves the line.
pileup     Poisson hits at 50 kHz in range B with noise on, and the error of
           each hit's amplitude at its expected peak time.

Each writes a Markdown record and a PNG and prints its figures as
`name = number` lines. Any missing or garbled input is an error (exit 1).
"""

import argparse
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import enc  # noqa: E402
import run_model  # noqa: E402

HIT_SPACING_S = 20e-6
FIRST_HIT_S = 2e-6
BASELINE_SPAN_S = 200e-9
PEAK_WINDOW_S = 3e-6
LINE_SHARE = 0.01
PILEUP_RATE_HZ = 50e3
PILEUP_DURATION_S = 10e-3
PILEUP_LOW_SHARE = 0.05
PILEUP_LIMIT_PCT = 1.0
ISOLATED_HIT_S = 200e-9
ISOLATED_DURATION_S = 3.2e-6


class SweepError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def load_params(path, mode=None):
    try:
        params = run_model.read_params(path)
    except run_model.ModelError as error:
        raise SweepError(str(error))
    try:
        run_model.model_plusargs(params)
        full_scale = run_model.finite("charge_full_scale_c", params.get("charge_full_scale_c"))
    except run_model.ModelError as error:
        raise SweepError(f"{path}: {error}")
    if full_scale == 0.0:
        raise SweepError(f"{path}: charge_full_scale_c is zero")
    if mode is not None and str(params.get("mode", "")).lower() != mode:
        raise SweepError(f"{path}: mode is {params.get('mode')!r}, not {mode!r}")
    return params


def parameter_lines(params):
    keys = ["mode", "corner", "charge_full_scale_c", *run_model.MODEL_KEYS]
    lines = ["| key | value |", "|---|---|"]
    lines += [f"| {key} | {params[key]} |" for key in keys if key in params]
    return lines


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------
def pulse_sign(time, value, hit_time):
    """+1 for a pulse that rises from its baseline after the hit, -1 for one
    that falls."""
    before = (time >= hit_time - BASELINE_SPAN_S) & (time < hit_time)
    after = (time > hit_time) & (time <= hit_time + PEAK_WINDOW_S)
    if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 3:
        raise SweepError(f"too few samples around the hit at {hit_time:g} s")
    excursion = value[after] - np.mean(value[before])
    return 1 if excursion[np.argmax(np.abs(excursion))] > 0 else -1


def peak_amplitudes(time, value, hit_times, sign):
    """Refined peak of each hit above the mean of the 200 ns before it, in
    the direction sign."""
    amplitudes = []
    for hit_time in hit_times:
        before = (time >= hit_time - BASELINE_SPAN_S) & (time < hit_time)
        after = np.nonzero((time > hit_time) & (time <= hit_time + PEAK_WINDOW_S))[0]
        if np.count_nonzero(before) < 2 or len(after) < 3:
            raise SweepError(f"too few samples around the hit at {hit_time:g} s")
        signal = sign * (value - np.mean(value[before]))
        index = after[np.argmax(signal[after])]
        amplitudes.append(enc.refine_peak(time, signal, index)[1])
    return np.array(amplitudes)


def linearity_figures(charges, amplitudes, full_scale):
    """Best line through zero over 0..full scale, the largest deviation from
    it up to full scale in % of the full-scale amplitude, and the first charge
    above full scale where the output is more than 1 % off the line."""
    charges = np.abs(np.asarray(charges, float))
    amplitudes = np.asarray(amplitudes, float)
    full_scale = abs(full_scale)
    if charges.shape != amplitudes.shape or charges.ndim != 1:
        raise SweepError("one amplitude a charge is needed")
    if not np.all(np.isfinite(charges)) or not np.all(np.isfinite(amplitudes)):
        raise SweepError("a charge or amplitude is not finite")
    inside = charges <= full_scale * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise SweepError("fewer than three points up to full scale")
    slope = float(np.sum(charges[inside] * amplitudes[inside]) / np.sum(charges[inside] ** 2))
    if slope <= 0:
        raise SweepError(f"the amplitude does not grow with the charge (slope {slope:.4g})")
    deviation = amplitudes - slope * charges
    worst = int(np.argmax(np.where(inside, np.abs(deviation), -1.0)))
    share = deviation / (slope * charges)
    beyond = np.nonzero(~inside & (np.abs(share) > LINE_SHARE))[0]
    first_off = int(beyond[np.argmin(charges[beyond])]) if len(beyond) else None
    return {
        "slope": slope,
        "full_scale_amplitude": slope * full_scale,
        "inl_pct": 100 * float(deviation[worst]) / (slope * full_scale),
        "inl_charge": float(charges[worst]),
        "leaves_line_charge": None if first_off is None else float(charges[first_off]),
        "leaves_line_pct": None if first_off is None else 100 * float(share[first_off]),
        "deviation_pct": 100 * deviation / (slope * full_scale),
    }


def amplitude_at(time, value, at_times):
    if np.any(at_times < time[0]) or np.any(at_times > time[-1]):
        raise SweepError("an expected peak lies outside the record")
    return np.interp(at_times, time, value)


def pileup_errors(time, value, hit_times, hit_charges, baseline, sign, peaking_s, full_scale, full_scale_amplitude):
    """Error of each hit's amplitude at its expected peak time against an
    isolated hit of the same charge, in % of the full-scale amplitude."""
    hit_times = np.asarray(hit_times, float)
    hit_charges = np.asarray(hit_charges, float)
    if len(hit_times) == 0 or hit_times.shape != hit_charges.shape:
        raise SweepError("no hits, or not one charge a hit")
    if full_scale_amplitude <= 0:
        raise SweepError("the full-scale amplitude must be positive")
    measured = sign * (amplitude_at(time, value, hit_times + peaking_s) - baseline)
    isolated = full_scale_amplitude * hit_charges / full_scale
    return 100 * (measured - isolated) / full_scale_amplitude


def worst_of(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise SweepError("no values")
    return float(values[np.argmax(np.abs(values))])


def pileup_figures(errors, duration_s, clip_events):
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise SweepError("no hit errors, or one is not finite")
    return {
        "hits": int(errors.size),
        "rate_khz": errors.size / duration_s / 1e3,
        "rms_pct": float(np.sqrt(np.mean(errors ** 2))),
        "worst_pct": worst_of(errors),
        "over_limit_share": float(np.mean(np.abs(errors) > PILEUP_LIMIT_PCT)),
        "clip_events": int(clip_events),
    }


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def sweep_charges(full_scale, points, top_share):
    return full_scale * top_share * np.arange(1, points + 1) / points


def linearity_run(params, workdir, points, top_share, dt_s, record_every):
    full_scale = params["charge_full_scale_c"]
    charges = sweep_charges(full_scale, points, top_share)
    hit_times = FIRST_HIT_S + HIT_SPACING_S * np.arange(points)
    duration = FIRST_HIT_S + HIT_SPACING_S * points
    try:
        record = run_model.simulate(params, list(zip(hit_times, charges)), duration, workdir, dt_s=dt_s,
                                    noise=False, record_every=record_every)
    except run_model.ModelError as error:
        raise SweepError(str(error))
    time, value = record["time"], record["out"]
    sign = pulse_sign(time, value, hit_times[0])
    amplitudes = peak_amplitudes(time, value, hit_times, sign)
    figures = linearity_figures(charges, amplitudes, full_scale)
    figures.update(sign=sign, charges=charges, amplitudes=amplitudes, clip_events=record["clip_events"],
                   steps=int(round(duration / dt_s)))
    return figures


def isolated_pulse(params, workdir, dt_s):
    """Peaking time and amplitude of one full-scale hit, noise off."""
    full_scale = params["charge_full_scale_c"]
    try:
        record = run_model.simulate(params, [(ISOLATED_HIT_S, full_scale)], ISOLATED_DURATION_S, workdir,
                                    dt_s=dt_s, noise=False)
    except run_model.ModelError as error:
        raise SweepError(str(error))
    if record["clip_events"]:
        raise SweepError("a single full-scale hit clips the CSA, so amplitudes do not scale with charge")
    time, value = record["time"], record["out"]
    sign = pulse_sign(time, value, ISOLATED_HIT_S)
    try:
        shape = enc.measure_pulse(time, value, ISOLATED_HIT_S, sign)
    except enc.MeasureError as error:
        raise SweepError(str(error))
    return sign, shape["peaking"], shape["peak"]


def poisson_hits(seed, rate_hz, duration_s, full_scale, dt_s):
    """Hit times on the model's step grid, with exponential gaps of mean
    1/rate, and charges uniform from 5 % to 100 % of full scale."""
    generator = np.random.default_rng(seed)
    gaps = generator.exponential(1.0 / rate_hz, int(rate_hz * duration_s * 1.5) + 100)
    times = FIRST_HIT_S + np.cumsum(gaps) - gaps[0]
    times = np.round(times[times < duration_s] / dt_s) * dt_s
    charges = full_scale * generator.uniform(PILEUP_LOW_SHARE, 1.0, len(times))
    return times, charges


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def commit_name():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def record_head(title, tail=""):
    """Title and provenance lines that open both records."""
    command = " ".join(shlex.quote(part) for part in sys.argv)
    return [
        f"# {title}",
        "",
        f"Written by tools/model_sweeps.py on commit {commit_name()} with `{command}`.",
        "Every figure comes from the real-number model (model/channel_model.sv under Icarus), not from the",
        "schematic or the extracted layout." + tail,
    ]


def save_png(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    size = Path(path).stat().st_size
    if size > 60_000:
        print(f"model_sweeps: {path} is {size} bytes", file=sys.stderr)


def run_linearity(arguments):
    paths = {"a": arguments.params_a, "b": arguments.params_b}
    params = {mode: load_params(path, mode) for mode, path in paths.items()}
    workdir = Path(arguments.workdir)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {mode: pool.submit(linearity_run, params[mode], workdir / f"linearity_{mode}", arguments.points,
                                  arguments.top, arguments.dt, arguments.record_every) for mode in params}
        results = {mode: job.result() for mode, job in jobs.items()}

    for mode, result in results.items():
        full_scale_fc = abs(params[mode]["charge_full_scale_c"]) * 1e15
        print(f"{mode}_sensitivity_mv_per_fc = {result['slope'] * 1e-12:.6g}")
        print(f"{mode}_inl_pct = {result['inl_pct']:.4g}")
        print(f"{mode}_inl_charge_fc = {result['inl_charge'] * 1e15:.4g}")
        if result["leaves_line_charge"] is None:
            print(f"{mode}_leaves_line_fc = none up to {arguments.top * full_scale_fc:g}")
        else:
            print(f"{mode}_leaves_line_fc = {result['leaves_line_charge'] * 1e15:.4g}")

    lines = record_head("Linearity of the real-number model") + [
        "",
        f"Each range is one model run with {arguments.points} hits {HIT_SPACING_S * 1e6:g} us apart, from",
        f"{100 * arguments.top / arguments.points:.3g} % to {100 * arguments.top:g} % of full scale in equal steps, "
        f"noise off, a step of {arguments.dt * 1e9:g} ns and one step in {arguments.record_every} recorded.",
        "The peak of each hit is taken above the mean of the 200 ns before it and refined by a parabola. The",
        "line goes through zero and is fitted up to full scale. The nonlinearity is the largest distance from",
        "the line up to full scale in % of the full-scale amplitude on the line. Above full scale, the first",
        "charge whose peak is more than 1 % off the line is where the CSA clips.",
        "",
        "The figures for each range are given below.",
        "",
        "| figure | range A | range B |",
        "|---|---|---|",
    ]
    a, b = results["a"], results["b"]
    lines.append(f"| parameter file | {paths['a']} | {paths['b']} |")
    lines.append(f"| corner | {params['a'].get('corner', 'not given')} | {params['b'].get('corner', 'not given')} |")
    lines.append(f"| pulse | {'rising' if a['sign'] > 0 else 'falling'} | {'rising' if b['sign'] > 0 else 'falling'} |")
    lines.append(f"| sensitivity (mV/fC) | {a['slope'] * 1e-12:.4f} | {b['slope'] * 1e-12:.4f} |")
    lines.append(f"| full-scale amplitude on the line (V) | {a['full_scale_amplitude']:.4f} | "
                 f"{b['full_scale_amplitude']:.4f} |")
    lines.append(f"| nonlinearity to full scale (%) | {a['inl_pct']:.4f} at {a['inl_charge'] * 1e15:.1f} fC | "
                 f"{b['inl_pct']:.4f} at {b['inl_charge'] * 1e15:.1f} fC |")

    def leaves(result, mode):
        if result["leaves_line_charge"] is None:
            return f"none up to {arguments.top * abs(params[mode]['charge_full_scale_c']) * 1e15:g} fC"
        return f"{result['leaves_line_charge'] * 1e15:.1f} fC ({result['leaves_line_pct']:+.2f} %)"

    lines.append(f"| first point more than 1 % off the line | {leaves(a, 'a')} | {leaves(b, 'b')} |")
    lines.append(f"| CSA clip events | {a['clip_events']} | {b['clip_events']} |")
    lines += ["", "The points of both ranges are listed below, with the distance from the line in % of the "
              "full-scale amplitude.", "",
              "| point | charge A (fC) | peak A (mV) | off line A (%) | charge B (fC) | peak B (mV) | off line B (%) |",
              "|---|---|---|---|---|---|---|"]
    for index in range(arguments.points):
        lines.append(f"| {index + 1} | {a['charges'][index] * 1e15:.2f} | {a['amplitudes'][index] * 1e3:.2f} | "
                     f"{a['deviation_pct'][index]:+.3f} | {b['charges'][index] * 1e15:.2f} | "
                     f"{b['amplitudes'][index] * 1e3:.2f} | {b['deviation_pct'][index]:+.3f} |")
    for mode in ("a", "b"):
        lines += ["", f"Parameters of range {mode.upper()} ({paths[mode]}):", ""] + parameter_lines(params[mode])
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(lines) + "\n")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=90, sharex=True)
    for mode, colour in (("a", "tab:blue"), ("b", "tab:red")):
        result = results[mode]
        share = np.abs(result["charges"]) / abs(params[mode]["charge_full_scale_c"])
        top.plot(share, result["amplitudes"], "o", color=colour, markersize=2.5, label=f"range {mode.upper()}")
        top.plot(share, result["slope"] * np.abs(result["charges"]), "-", color=colour, linewidth=0.6)
        bottom.plot(share, result["deviation_pct"], "-o", color=colour, markersize=2, linewidth=0.6)
    bottom.axhline(0.0, color="black", linewidth=0.4)
    top.axvline(1.0, color="grey", linewidth=0.4)
    bottom.axvline(1.0, color="grey", linewidth=0.4)
    top.set_ylabel("peak (V)")
    bottom.set_ylabel("off line (% of FS)")
    bottom.set_xlabel("charge (share of full scale)")
    top.set_title("Linearity of the real-number model", fontsize=10)
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_png(figure, arguments.png)
    return 0


def run_pileup(arguments):
    params = load_params(arguments.params, "b")
    full_scale = params["charge_full_scale_c"]
    workdir = Path(arguments.workdir)
    sign, peaking, full_scale_amplitude = isolated_pulse(params, workdir / "pileup_isolated", arguments.dt)
    hit_times, hit_charges = poisson_hits(arguments.seed, PILEUP_RATE_HZ, arguments.duration, full_scale,
                                          arguments.dt)
    duration = arguments.duration + PEAK_WINDOW_S
    try:
        record = run_model.simulate(params, list(zip(hit_times, hit_charges)), duration, workdir / "pileup",
                                    dt_s=arguments.dt, seed=arguments.seed, noise=True,
                                    record_every=arguments.record_every)
    except run_model.ModelError as error:
        raise SweepError(str(error))
    time, value = record["time"], record["out"]
    errors = pileup_errors(time, value, hit_times, hit_charges, params["baseline_v"], sign, peaking, full_scale,
                           full_scale_amplitude)
    figures = pileup_figures(errors, arguments.duration, record["clip_events"])
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")

    lines = record_head("Pile-up of the real-number model at 50 kHz",
                        f" The parameter set is {arguments.params} (range B, corner "
                        f"{params.get('corner', 'not given')}).") + [
        "",
        f"Hits arrive as a Poisson process of {PILEUP_RATE_HZ / 1e3:g} kHz mean rate from "
        f"{FIRST_HIT_S * 1e6:g} us to {arguments.duration * 1e3:g} ms, with times rounded to the model's step.",
        f"Their charges are uniform from {100 * PILEUP_LOW_SHARE:g} % to 100 % of full scale "
        f"({abs(full_scale) * 1e15:g} fC, sign of the range). Hit times, charges and the model's noise all use "
        f"seed {arguments.seed} (numpy default_rng for the hits).",
        f"The run has noise on, a step of {arguments.dt * 1e9:g} ns and one step in {arguments.record_every} "
        "recorded.",
        "",
        "The amplitude of each hit is the output at the hit time plus the isolated peaking time, linearly",
        "interpolated, less the baseline parameter. It is compared with an isolated hit of the same charge,",
        "which is the peak of the model's own single full-scale hit (noise off, same step) scaled by the",
        "charge, exact for a model that is linear below the CSA clip. Errors are in % of the full-scale",
        "amplitude, positive where the output is further from the baseline than the isolated hit's.",
        "",
        "The figures of the run are given below.",
        "",
        "| figure | value |",
        "|---|---|",
        f"| isolated full-scale peak | {sign * full_scale_amplitude:+.4f} V at {peaking * 1e9:.1f} ns |",
        f"| hits | {figures['hits']} |",
        f"| mean rate seen | {figures['rate_khz']:.2f} kHz |",
        f"| rms amplitude error | {figures['rms_pct']:.3f} % of full scale |",
        f"| worst amplitude error | {figures['worst_pct']:+.3f} % of full scale |",
        f"| hits with an error above {PILEUP_LIMIT_PCT:g} % of full scale | "
        f"{100 * figures['over_limit_share']:.2f} % |",
        f"| CSA clip events | {figures['clip_events']} |",
        "",
        f"Parameters ({arguments.params}):",
        "",
    ] + parameter_lines(params)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text("\n".join(lines) + "\n")

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=90)
    left.hist(errors, bins=60, color="tab:red")
    left.axvline(-PILEUP_LIMIT_PCT, color="black", linewidth=0.5)
    left.axvline(PILEUP_LIMIT_PCT, color="black", linewidth=0.5)
    left.set_xlabel("amplitude error (% of FS)")
    left.set_ylabel("hits")
    left.set_yscale("log")
    worst = int(np.argmax(np.abs(errors)))
    start = hit_times[worst] - 4e-6
    stretch = (time >= start) & (time <= start + 10e-6)
    right.plot((time[stretch] - start) * 1e6, value[stretch], linewidth=0.6, color="tab:red")
    for hit_time in hit_times[(hit_times >= start) & (hit_times <= start + 10e-6)]:
        right.axvline((hit_time - start) * 1e6, color="black", linewidth=0.4, linestyle=":")
    right.set_title("around the worst hit", fontsize=9)
    right.set_xlabel(f"time from {start * 1e3:.4f} ms (us)")
    right.set_ylabel("out_diff (V)")
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.suptitle("Pile-up at 50 kHz, range B, real-number model", fontsize=10)
    figure.tight_layout()
    save_png(figure, arguments.png)
    return 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)

    linearity = commands.add_parser("linearity", help="peak against charge in both ranges")
    linearity.add_argument("--params-a", required=True)
    linearity.add_argument("--params-b", required=True)
    linearity.add_argument("--points", type=int, default=75)
    linearity.add_argument("--top", type=float, default=2.5, help="largest charge, share of full scale")
    linearity.add_argument("--dt", type=float, default=0.25e-9, help="s")
    linearity.add_argument("--record-every", type=int, default=4)

    pileup = commands.add_parser("pileup", help="Poisson hits at 50 kHz in range B")
    pileup.add_argument("--params", required=True, help="range-B parameter file")
    pileup.add_argument("--duration", type=float, default=PILEUP_DURATION_S, help="s")
    pileup.add_argument("--seed", type=int, default=1)
    pileup.add_argument("--dt", type=float, default=1e-9, help="s")
    pileup.add_argument("--record-every", type=int, default=2)

    for command in (linearity, pileup):
        command.add_argument("--workdir", default="build/model/sweeps")
        command.add_argument("--out", required=True)
        command.add_argument("--png", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "linearity":
            if arguments.points < 50 or arguments.top < 2.0:
                raise SweepError("the sweep needs at least 50 points up to at least twice full scale")
            return run_linearity(arguments)
        if arguments.duration < PILEUP_DURATION_S:
            raise SweepError(f"the pile-up run needs at least {PILEUP_DURATION_S * 1e3:g} ms")
        return run_pileup(arguments)
    except SweepError as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
