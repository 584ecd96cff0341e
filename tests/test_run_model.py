# ==============================================================================
# test_run_model.py -- runner of the real-number model
# ==============================================================================
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import run_model  # noqa: E402

PARAMS = json.loads((ROOT / "tests" / "cases" / "model_params_a.json").read_text())


def test_run_gives_one_row_a_recorded_step(tmp_path):
    time, value = run_model.run(dict(PARAMS, run="extra key"), [(100e-9, -10e-15)], 1e-6, tmp_path,
                                record_every=4)
    assert len(time) == len(value) == 1000
    assert time[1] - time[0] == pytest.approx(1e-9)
    assert value[0] == PARAMS["baseline_v"]


def test_missing_key_raises(tmp_path):
    params = dict(PARAMS)
    del params["biquad_q"]
    with pytest.raises(run_model.ModelError, match="biquad_q"):
        run_model.run(params, [], 1e-6, tmp_path)


@pytest.mark.parametrize("value", [math.nan, math.inf, "fast", None])
def test_unusable_value_raises(value, tmp_path):
    with pytest.raises(run_model.ModelError, match="driver_tau_s"):
        run_model.run(dict(PARAMS, driver_tau_s=value), [], 1e-6, tmp_path)


def test_unusable_hit_raises(tmp_path):
    with pytest.raises(run_model.ModelError):
        run_model.run(PARAMS, [(100e-9, math.nan)], 1e-6, tmp_path)
    with pytest.raises(run_model.ModelError, match="outside the run"):
        run_model.run(PARAMS, [(2e-6, -10e-15)], 1e-6, tmp_path)


def test_garbled_or_short_output_raises(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("0.0 -0.5\n1e-9 -0.5\n")
    assert run_model.read_output(path, 2).shape == (2, 2)
    with pytest.raises(run_model.ModelError):
        run_model.read_output(path, 3)
    path.write_text("0.0 -0.5\n1e-9 x\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_output(path, 2)
    path.write_text("0.0 -0.5\n1e-9 nan\n")
    with pytest.raises(run_model.ModelError):
        run_model.read_output(path, 2)
    path.write_text("")
    with pytest.raises(run_model.ModelError):
        run_model.read_output(path, 2)
    with pytest.raises(run_model.ModelError):
        run_model.read_output(tmp_path / "none.txt", 2)


def test_failed_compile_raises(tmp_path, monkeypatch):
    broken = tmp_path / "channel_model.sv"
    broken.write_text("module channel_model(\n")
    monkeypatch.setattr(run_model, "SOURCES", (broken, ROOT / "model" / "run_top.sv"))
    with pytest.raises(run_model.ModelError, match="iverilog failed"):
        run_model.run(PARAMS, [], 1e-6, tmp_path / "work")
    assert not (tmp_path / "work" / run_model.SIMULATION).exists()


def test_failed_run_raises(tmp_path):
    with pytest.raises(run_model.ModelError, match="model run failed"):
        run_model.run(dict(PARAMS, csa_clip_low_v=0.1), [], 1e-6, tmp_path)


# ------------------------------------------------------------------------------
# run_top on its own
# ------------------------------------------------------------------------------
def vvp(tmp_path, hits_text, drop=None):
    simulation = run_model.compile_model(tmp_path)
    hits = tmp_path / "hits_by_hand.txt"
    hits.write_text(hits_text)
    plusargs = [arg for arg in run_model.model_plusargs(PARAMS) if not (drop and arg.startswith(f"+{drop}="))]
    command = ["vvp", "-n", str(simulation), *plusargs, "+dt=1e-9", "+duration=1e-6", "+seed=1", "+noise=0",
               f"+hits={hits}", f"+out={tmp_path / 'by_hand.txt'}", "+record_every=1"]
    return subprocess.run(command, capture_output=True, text=True)


def test_run_top_accepts_a_clean_hits_file(tmp_path):
    result = vvp(tmp_path, "1e-7 -1e-14\n\n2e-7 -2e-14\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert np.loadtxt(tmp_path / "by_hand.txt").shape == (1000, 2)


@pytest.mark.parametrize("text", ["1e-7\n", "1e-7 -1e-14 5\n", "1e-7 charge\n", "2e-7 -1e-14\n1e-7 -1e-14\n"])
def test_run_top_stops_on_a_garbled_hits_file(text, tmp_path):
    result = vvp(tmp_path, text)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_run_top_stops_on_a_missing_plusarg(tmp_path):
    result = vvp(tmp_path, "", drop="pz_tau_pole_s")
    assert result.returncode != 0
    assert "+pz_tau_pole_s= is missing" in result.stdout + result.stderr


def test_command_line_writes_the_waveform(tmp_path):
    out = tmp_path / "pulse.txt"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_model.py"), "--params",
                             str(ROOT / "tests" / "cases" / "model_params_a.json"), "--charge=-100e-15",
                             "--workdir", str(tmp_path / "work"), "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert 0.9 < float(figures["peak_v"]) < 1.1
    assert 140 < float(figures["peaking_ns"]) < 180
    assert np.loadtxt(out).shape == (12800, 2)
