#!/usr/bin/env python3
# ==============================================================================
# model_bench.py -- model parameters from block runs, and its agreement
# ==============================================================================
"""Command bench of the real-number model.

At the corner that signoff sets, the channel is simulated in both modes of the
specification: an ac run for the transfer of each block and the CSA's output
noise, a dc sweep of the CSA's swing, and a full-scale pulse. The model's
parameters are fitted to those runs, the model is run in Icarus with them, and
its pulse peak is compared with the transistors' one.

Printed figures: peak_error_a_pct, peak_error_b_pct and peak_error_pct, the
larger of the two, with the peaks and peaking times behind them. On any error
nothing is printed, a message goes to stderr and the exit status is 2.
"""

import argparse
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.special import sici

sys.path.insert(0, str(Path(__file__).resolve().parent))
import enc                    # noqa: E402
import enc_floor              # noqa: E402
import run_model              # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CINJ = 1e-12
T0 = 200.5e-9

# Modes of the specification
MODES = {
    "a": {"cdet": 18.5e-12, "range": 0, "pol": 0, "full_scale": -100e-15, "sign": 1},
    "b": {"cdet": 40e-12, "range": 1, "pol": 1, "full_scale": 500e-15, "sign": -1},
}

# Fit band of the block transfers, around the shaped pulse's spectrum
FIT_FMIN = 3e3
FIT_FMAX = 30e6

# Frequencies of the noise split: parallel noise dominates the CSA output low
# down, series noise high up.
NOISE_F_PARALLEL = 3e3
NOISE_F_SERIES = 3e6

# Weight of the step response in the fit, against the ac points
TIME_WEIGHT = 10.0

# A swing end counts as a clip when its slope is below this share of the idle slope
CLIP_SLOPE_SHARE = 0.05


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Transfer forms
# ------------------------------------------------------------------------------

def first_order(s, tau):
    return 1.0 / (1.0 + s * tau)


def csa_form(s, gain, tau_feedback, tau_rise):
    """Injection voltage to CSA output: charge s*Cinj*v through gain*tau_f/(1+s*tau_f)."""
    return s * CINJ * gain * tau_feedback * first_order(s, tau_feedback) * first_order(s, tau_rise)


def shaper_form(s, gain, tau_zero, tau_pole, tau):
    return gain * (1.0 + s * tau_zero) * first_order(s, tau_pole) * first_order(s, tau)


def biquad_form(s, gain, f0, q, tau):
    w0 = 2.0 * math.pi * f0
    return gain / (1.0 + s / (w0 * q) + (s / w0) ** 2) * first_order(s, tau)


def driver_form(s, gain, tau, tau2):
    return gain * first_order(s, tau) * first_order(s, tau2)


FORMS = {
    "csa":    (csa_form,    ("csa_gain_v_per_c", "csa_tau_feedback_s", "csa_tau_rise_s")),
    "shaper": (shaper_form, ("shaper1_gain", "pz_tau_zero_s", "pz_tau_pole_s", "shaper1_tau_s")),
    "biquad": (biquad_form, ("biquad_gain", "biquad_f0_hz", "biquad_q", "biquad_tau_s")),
    "driver": (driver_form, ("driver_gain", "driver_tau_s", "driver_tau2_s")),
}


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def value_at(frequency, transfer, point):
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    return transfer[index]


def phase_crossing(frequency, transfer, degrees):
    """First frequency where the unwrapped phase, from its low-end value, falls by degrees."""
    phase = np.degrees(np.unwrap(np.angle(transfer)))
    drop = phase[0] - phase
    index = np.nonzero(drop >= degrees)[0]
    if index.size == 0:
        raise BenchError(f"the phase never falls by {degrees} degrees")
    return float(frequency[index[0]])


def step_matrix(frequency, times):
    """Matrix that takes Re H on the sweep grid to the step response at times.

    It is the sine-integral sum of tools/enc.py's step_response, with Re H
    linear in w between grid points and constant below the first one.
    """
    omega = 2.0 * math.pi * frequency
    count = len(omega)
    matrix = np.zeros((len(times), count))
    width = np.diff(omega)
    for row, time in enumerate(times):
        sine_integral, _ = sici(omega * time)
        cosine = np.cos(omega * time)
        d_sine = np.diff(sine_integral)
        d_cosine = np.diff(cosine) / time
        matrix[row, 0] += sine_integral[0]
        # piece k: offset*d_sine - slope*d_cosine, slope = (r[k+1]-r[k])/width,
        # offset = r[k] - slope*omega[k]
        low = d_sine - (-omega[:-1] * d_sine - d_cosine) / width
        high = (-omega[:-1] * d_sine - d_cosine) / width
        matrix[row, :-1] += low
        matrix[row, 1:] += high
    return matrix * 2.0 / math.pi


def cascade(s, params):
    """Transfer up to each block's output, from the injection voltage."""
    upstream = np.ones(s.shape, dtype=complex)
    outputs = {}
    for name, (form, keys) in FORMS.items():
        upstream = upstream * form(s, *[params[key] for key in keys])
        outputs[name] = upstream
    return outputs


def ac_peaking(frequency, transfer):
    """Peaking time of the step response that the ac transfer gives, to 5 ns."""
    times = np.arange(5e-9, 2e-6, 5e-9)
    response = np.abs(step_matrix(frequency, times) @ transfer.real)
    return float(times[np.argmax(response)])


def fit_blocks(frequency, csa, shaper, biquad, driver):
    """Model parameters and worst fit error of every block, from the ac runs.

    All blocks are fitted at once to the measured transfers up to each
    block's output, so that the product of the model's blocks follows the
    channel. The blocks have fewer poles than their circuits, so the fit
    also holds the model's step response to the one that the channel's own
    ac transfer gives around the pulse peak, where the amplitude is read.
    """
    measured = {"csa": csa, "shaper": shaper, "biquad": biquad, "driver": driver}
    peaking_guess = ac_peaking(frequency, driver)
    guesses = {
        "csa_gain_v_per_c":   value_at(frequency, csa, 1e6).real / CINJ,
        "csa_tau_feedback_s": 1.5e-6,
        "csa_tau_rise_s":     20e-9,
        "shaper1_gain":       value_at(frequency, shaper / csa, 1e3).real,
        "pz_tau_zero_s":      1.5e-6,
        "pz_tau_pole_s":      peaking_guess / 2.5,
        "shaper1_tau_s":      10e-9,
        "biquad_gain":        value_at(frequency, biquad / shaper, 1e3).real,
        "biquad_f0_hz":       phase_crossing(frequency, biquad / shaper, 90.0),
        "biquad_q":           0.55,
        "biquad_tau_s":       5e-9,
        "driver_gain":        value_at(frequency, driver / biquad, 1e3).real,
        "driver_tau_s":       peaking_guess / 3.0,
        "driver_tau2_s":      10e-9,
    }
    keys = list(guesses)
    signs = np.array([math.copysign(1.0, guesses[key]) for key in keys])
    start = np.log(np.abs([guesses[key] for key in keys]))

    band = (frequency >= FIT_FMIN) & (frequency <= FIT_FMAX)
    if band.sum() < 10:
        raise BenchError(f"only {band.sum()} ac points between {FIT_FMIN:g} and {FIT_FMAX:g} Hz")
    for name, transfer in measured.items():
        if not np.all(np.isfinite(transfer)) or np.any(transfer == 0.0):
            raise BenchError(f"the {name} transfer has a zero or a non-finite point")
    weight = (np.abs(driver) / np.max(np.abs(driver)))[band]
    s = 2j * math.pi * frequency

    times = peaking_guess * np.linspace(0.5, 1.6, 45)
    steps = step_matrix(frequency, times)
    target = steps @ driver.real
    scale = np.max(np.abs(target))

    def values(x):
        return dict(zip(keys, signs * np.exp(x)))

    def residual(x):
        outputs = cascade(s, values(x))
        parts = []
        for name in FORMS:
            ratio = np.log(outputs[name][band] / measured[name][band])
            parts += [weight * ratio.real, weight * np.angle(np.exp(1j * ratio.imag))]
        parts.append(TIME_WEIGHT * (steps @ outputs["driver"].real - target) / scale)
        return np.concatenate(parts)

    result = least_squares(residual, start, bounds=(start - 2.3, start + 2.3), max_nfev=4000)
    if not result.success:
        raise BenchError(f"transfer fit failed: {result.message}")
    params = values(result.x)

    outputs = cascade(s, params)
    errors = {}
    for name in FORMS:
        ratio = np.abs(outputs[name][band] / measured[name][band]) - 1.0
        errors[name] = float(np.max(np.abs(ratio[weight > 0.1])) * 100.0)
    model_peak = np.max(np.abs(steps @ outputs["driver"].real))
    errors["step_peak"] = float((model_peak / scale - 1.0) * 100.0)
    return {key: float(value) for key, value in params.items()}, errors


# ------------------------------------------------------------------------------
# Swing and noise
# ------------------------------------------------------------------------------

def clip_levels(current, voltage):
    """CSA clip levels against its idle output, from a dc sweep of input current."""
    if current.size < 20:
        raise BenchError("the swing sweep has too few points")
    order = np.argsort(current)
    current, voltage = current[order], voltage[order]
    idle = float(np.interp(0.0, current, voltage))
    slope = np.gradient(voltage, current)
    idle_slope = abs(float(np.interp(0.0, current, slope)))
    for end in (slope[:3], slope[-3:]):
        if np.max(np.abs(end)) > CLIP_SLOPE_SHARE * idle_slope:
            raise BenchError("the swing sweep ends before the CSA clips")
    low, high = float(voltage.min()) - idle, float(voltage.max()) - idle
    if not low < 0.0 < high:
        raise BenchError(f"clip levels {low:g} and {high:g} V do not bracket the idle output")
    return low, high


def noise_densities(noise_frequency, density, frequency, csa):
    """Parallel current noise at the input and series noise at the CSA output."""
    transimpedance = np.abs(csa) / (2.0 * math.pi * frequency * CINJ)
    at_parallel = float(np.interp(NOISE_F_PARALLEL, noise_frequency, density))
    parallel = at_parallel / float(np.interp(NOISE_F_PARALLEL, frequency, transimpedance))
    at_series = float(np.interp(NOISE_F_SERIES, noise_frequency, density))
    parallel_part = parallel * float(np.interp(NOISE_F_SERIES, frequency, transimpedance))
    if at_series <= parallel_part:
        raise BenchError("parallel noise hides the series noise at the CSA output")
    return parallel, math.sqrt(at_series ** 2 - parallel_part ** 2)


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_deck(deck, mode, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(enc_floor.start_file())
    settings = MODES[mode]
    title, body = (DECKS / deck).read_text().split("\n", 1)
    text = "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".param cdet={settings['cdet']:g} range={settings['range']} pol={settings['pol']} "
        f"charge={settings['full_scale']:g}",
        body.replace("{root}", str(ROOT)),
    ])
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or any(line.lower().startswith("error") for line in log.splitlines()):
        raise BenchError(f"ngspice failed in {folder}")
    return folder


def characterise(mode, folder):
    frequency, csa = enc.read_ac(folder / "ac" / "csa.txt")
    transfers = [csa]
    for name in ("shaper", "biquad", "driver"):
        other, transfer = enc.read_ac(folder / "ac" / f"{name}.txt")
        if other.shape != frequency.shape or np.any(other != frequency):
            raise BenchError(f"{name}.txt has other frequencies than csa.txt")
        transfers.append(transfer)
    params, errors = fit_blocks(frequency, *transfers)

    swing = enc.read_columns(folder / "swing" / "swing.txt", 2, "swing")
    params["csa_clip_low_v"], params["csa_clip_high_v"] = clip_levels(swing[:, 0], swing[:, 1])

    noise_frequency, density = enc.read_noise(folder / "ac" / "csa_noise.txt")
    params["noise_parallel_a_rthz"], params["noise_series_v_rthz"] = noise_densities(
        noise_frequency, density, frequency, csa)

    time, value = enc.read_pulse(folder / "pulse" / "pulse.txt")
    settings = MODES[mode]
    transistors = enc.measure_pulse(time, value, T0, settings["sign"])
    params["baseline_v"] = transistors["baseline"]
    params.update(mode=mode, corner=os.environ.get("SIGNOFF_CORNER", ""),
                  charge_full_scale_c=settings["full_scale"])
    return params, errors, transistors


def compare(mode, params, folder):
    settings = MODES[mode]
    time, value = run_model.run(params, [(T0, settings["full_scale"])], 1.6e-6,
                                folder / "model")
    return enc.measure_pulse(time, value, T0, settings["sign"])


def run_mode(mode, directory, header, netlist):
    folder = directory / mode
    for deck in ("ac", "swing", "pulse"):
        run_deck(f"{deck}.sp", mode, folder / deck, header, netlist)


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def peak_error(model, transistors):
    """Absolute peak-amplitude error of the model, in % of the transistors' peak."""
    if not transistors > 0.0:
        raise BenchError(f"the transistors' peak is {transistors:g} V")
    return abs(model - transistors) / transistors * 100.0


def worst_error(errors):
    """Mode and error of the larger of the modes' errors."""
    if not errors:
        raise BenchError("no mode was compared")
    mode = max(errors, key=lambda name: errors[name])
    return mode, errors[mode]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this as a signoff command bench")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--reuse", action="store_true",
                        help="fit the runs already in the folder, without ngspice")
    arguments = parser.parse_args(argv)
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        if not arguments.reuse:
            header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                list(pool.map(lambda mode: run_mode(mode, directory, header, netlist), MODES))

        figures, errors_by_mode = {}, {}
        for mode in MODES:
            params, errors, transistors = characterise(mode, directory / mode)
            (directory / f"params_{mode}.json").write_text(json.dumps(params, indent=2) + "\n")
            model = compare(mode, params, directory / mode)
            error = peak_error(model["peak"], transistors["peak"])
            errors_by_mode[mode] = error
            figures.update({
                f"peak_transistors_{mode}_mv": transistors["peak"] * 1e3,
                f"peak_model_{mode}_mv":       model["peak"] * 1e3,
                f"peaking_transistors_{mode}_ns": transistors["peaking"] * 1e9,
                f"peaking_model_{mode}_ns":    model["peaking"] * 1e9,
                f"peak_error_{mode}_pct":      error,
                **{f"fit_error_{name}_{mode}_pct": value for name, value in errors.items()},
            })
        figures["peak_error_pct"] = worst_error(errors_by_mode)[1]
    except (BenchError, enc.MeasureError, run_model.ModelError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
