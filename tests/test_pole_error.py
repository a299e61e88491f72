"""Tests of the pole error measurement"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import pole_error  # noqa: E402
from measure import MeasureError, resonator_pole  # noqa: E402

PERIOD = 100e-9
INJECT_CYCLE = 6


def ring(pole, first=-0.18, offset=0.0, count=13):
    values = [first]
    for _ in range(count - 1):
        values.append(pole * values[-1] + offset)
    return np.array(values)


def waves(path, first_pole, second_pole, first_sign=-1, start=(), injections=1):
    """A bench run: reset for 4 cycles, zero states, one DAC step in the transfer phase of cycle 5, then
    the ringing held in each S phase. start replaces the first held states, as a start transient would."""
    time = np.arange(0, 22 * PERIOD, 0.5e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    reset = np.where(time < 3.75 * PERIOD, 1.2, 0.0)
    dac = np.full_like(time, 0.6)
    for number in range(injections):
        window = (time > (INJECT_CYCLE - 0.5 + 2 * number) * PERIOD) & (time < (INJECT_CYCLE + 0.5 + 2 * number) * PERIOD)
        dac[window] = 0.9
    states, singles = [], []
    for pole in (first_pole, second_pole):
        held = ring(pole, first=first_sign * 0.15, count=15)
        held[:len(start)] = start
        cycle = np.clip(np.floor((time - INJECT_CYCLE * PERIOD) / PERIOD).astype(int), 0, len(held) - 1)
        state = np.where(time < INJECT_CYCLE * PERIOD, 0.0, held[cycle])
        states.append(state)
        singles += [0.5 + state / 2, 0.5 - state / 2]
    rows = np.column_stack([time, clock, reset, dac, *states, *singles])
    path.write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))
    return path


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPTS / "pole_error.py")], env=env,
                          capture_output=True, text=True)


def figures(done):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}


def test_fit_recovers_a_known_pole_with_and_without_an_offset():
    pole, residual = resonator_pole(ring(-0.995))
    assert pole == pytest.approx(-0.995, abs=1e-9) and residual == pytest.approx(0, abs=1e-6)
    assert resonator_pole(ring(-1.004, offset=2e-3))[0] == pytest.approx(-1.004, abs=1e-9)


def test_pole_error_is_signed():
    assert pole_error.pole_error(ring(-0.993), "a")[0] == pytest.approx(0.7, abs=1e-6)
    assert pole_error.pole_error(ring(-1.006), "b")[0] == pytest.approx(-0.6, abs=1e-6)


def test_bench_output_gives_each_stage_its_own_error(tmp_path):
    waves(tmp_path / "ring.txt", -0.993, -1.004)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done)["stage1_error_pct"] == pytest.approx(0.7, abs=1e-3)
    assert figures(done)["stage2_error_pct"] == pytest.approx(-0.4, abs=1e-3)
    assert figures(done)["stage1_fit_residual_pct"] == pytest.approx(0, abs=1e-3)


def test_a_start_transient_is_left_out_of_the_fit():
    # the first states of a run started out of balance: 6% apart, then steady
    values = ring(-0.995, first=-0.1375)
    values[:2] = [-0.1538, +0.1444]
    error, residual = pole_error.pole_error(values, "e")
    assert error == pytest.approx(0.5, abs=1e-6)
    assert residual == pytest.approx(0, abs=1e-6)


def test_a_transient_inside_the_fit_shows_in_the_residual(tmp_path):
    waves(tmp_path / "ring.txt", -0.995, -0.995, start=[-0.15, 0.1492, -0.16, 0.1345])
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures(done)["stage1_fit_residual_pct"] > 1


def test_a_wrong_injection_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="expected the sign"):
        pole_error.pole_error(ring(-0.995, first=0.18), "c")
    waves(tmp_path / "ring.txt", -0.995, -0.995, first_sign=+1)
    done = run(tmp_path)
    assert done.returncode != 0 and "expected the sign" in done.stderr


def test_a_state_that_does_not_alternate_fails():
    with pytest.raises(MeasureError, match="does not alternate"):
        pole_error.pole_error(ring(0.995), "d")


def test_a_run_without_exactly_one_injection_fails(tmp_path):
    waves(tmp_path / "ring.txt", -0.995, -0.995, injections=0)
    done = run(tmp_path)
    assert done.returncode != 0 and "found 0" in done.stderr
    waves(tmp_path / "ring.txt", -0.995, -0.995, injections=2)
    done = run(tmp_path)
    assert done.returncode != 0 and "found 2" in done.stderr


def test_too_few_samples_fail():
    with pytest.raises(MeasureError, match="too few"):
        resonator_pole([0.1, -0.1, 0.1])


def test_missing_and_garbled_runs_fail(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "ring.txt").write_text("0 0 1.2 0.6 0 0 0.5 0.5 0.5 0.5\n1e-9 0 1.2 0.6 garbage 0 0.5 0.5 0.5 0.5\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr
