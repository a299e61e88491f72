"""Tests of the stage 1 settling measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
PERIOD = 100e-9


def stage_run(path, steps, taus):
    """Reset for 2 cycles, then one exponential step in each transfer phase (clock low)."""
    time = np.arange(0, (len(steps) + 3) * PERIOD, 0.05e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    reset = np.where(time < 1.25 * PERIOD, 1.2, 0.0)
    state = np.zeros_like(time)
    level = 0.0
    for index, (step, tau) in enumerate(zip(steps, taus)):
        fall = (2 + index) * PERIOD - PERIOD / 2
        after = time >= fall
        state[after] = level + step * (1 - np.exp(-(time[after] - fall) / tau))
        # held in the next sample phase
        level += step
    rows = np.column_stack([time, clock, reset, state])
    path.write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPTS / "settling.py")], env=env, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, {name: float(value) for name, value in figures.items()}


def test_the_step_nearest_0p4_v_and_the_largest_flip_are_reported(tmp_path):
    stage_run(tmp_path / "step.txt", [-0.133, 0.4, -0.667], [2e-9, 3e-9, 5e-9])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["step_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["settle_ns"] == pytest.approx(3 * math.log(1000), rel=0.02)
    assert figures["flip_v"] == pytest.approx(-0.667, abs=1e-3)
    assert figures["flip_settle_ns"] == pytest.approx(5 * math.log(1000), rel=0.02)


def test_the_order_of_steps_does_not_change_the_choice(tmp_path):
    stage_run(tmp_path / "step.txt", [-0.667, 0.4, -0.133], [5e-9, 3e-9, 2e-9])
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["settle_ns"] == pytest.approx(3 * math.log(1000), rel=0.02)
    assert figures["flip_settle_ns"] == pytest.approx(5 * math.log(1000), rel=0.02)


def test_a_run_without_a_0p4_v_step_fails(tmp_path):
    stage_run(tmp_path / "step.txt", [-0.1, 0.2], [2e-9, 2e-9])
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "no step near" in done.stderr


def test_missing_and_garbled_runs_fail(tmp_path):
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "step.txt").write_text("0 1.2 1.2 0\n1e-9 1.2\n")
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "expected 4 columns" in done.stderr
