"""Tests of the clock phase order measurement"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from measure import MeasureError, edge_margin  # noqa: E402
from clock_order import strobe_margin  # noqa: E402

PERIOD = 100e-9
STEP = 0.01e-9


def pulse_train(time, start, width, period=PERIOD):
    """High from start to start + width in every period."""
    return np.where(((time - start) % period) < width, 1.2, 0.0)


def test_margin_of_non_overlapping_phases_in_both_directions():
    time = np.arange(0, 5 * PERIOD, STEP)
    s = pulse_train(time, 1e-9, 48e-9)
    t = pulse_train(time, 51e-9, 48e-9)
    rises_s = np.arange(1e-9, 5 * PERIOD, PERIOD)[1:]
    rises_t = np.arange(51e-9, 5 * PERIOD, PERIOD)
    # t falls 2 ns before s rises, and s falls 2 ns before t rises
    assert edge_margin(time, t, rises_s, 1.2) == pytest.approx(2e-9, abs=2 * STEP)
    assert edge_margin(time, s, rises_t, 1.2) == pytest.approx(2e-9, abs=2 * STEP)
    # a later t leaves less room before the next s
    t_late = pulse_train(time, 52.5e-9, 47e-9)
    assert edge_margin(time, t_late, rises_s, 1.2) == pytest.approx(1.5e-9, abs=2 * STEP)


def test_an_overlap_is_negative_and_as_long_as_the_overlap():
    time = np.arange(0, 5 * PERIOD, STEP)
    t = pulse_train(time, 51e-9, 50.7e-9)
    rises_s = np.arange(101e-9, 5 * PERIOD, PERIOD)
    assert edge_margin(time, t, rises_s, 1.2) == pytest.approx(-0.7e-9, abs=2 * STEP)


def test_no_events_fail():
    time = np.arange(0, PERIOD, STEP)
    with pytest.raises(MeasureError):
        edge_margin(time, pulse_train(time, 0, 10e-9), [], 1.2)


def bench_file(path, chop_delay, strobe_lead=1.2e-9):
    """S, T, Sd, Td, ich, icx, a chop state that toggles chop_delay after Sd falls, and a strobe
    that rises strobe_lead before Sd."""
    time = np.arange(0, 6 * PERIOD, 0.02e-9)
    s = pulse_train(time, 1e-9, 48e-9)
    t = pulse_train(time, 51e-9, 48e-9)
    sd = pulse_train(time, 1e-9, 48.5e-9)
    td = pulse_train(time, 51e-9, 48.5e-9)
    cycle = np.floor((time - 1e-9 - 48.5e-9 - chop_delay) / PERIOD).astype(int)
    chop_state = np.where(cycle % 2 == 0, 1.2, 0.0)
    state_in_s = np.floor((time - 1e-9) / PERIOD).astype(int) % 2 == 1
    ich = np.where(state_in_s, sd, 0.0)
    icx = np.where(~state_in_s, sd, 0.0)
    strobe = pulse_train(time, 1e-9 - strobe_lead, 40e-9)
    rows = np.column_stack([time, s, t, sd, td, ich, icx, chop_state, strobe])
    path.write_text("".join(" ".join(f"{v:.6e}" for v in row) + "\n" for row in rows))


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPTS / "clock_order.py")], env=env, capture_output=True, text=True)
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in done.stdout.splitlines() if " = " in line)}
    return done, figures


def test_bench_margins_and_a_chop_state_that_moves_too_early(tmp_path):
    bench_file(tmp_path / "phases.txt", 0.4e-9)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["st_nonoverlap_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["sdtd_gap_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["chop_margin_ns"] == pytest.approx(0.4, abs=0.05)
    assert figures["strobe_margin_ns"] == pytest.approx(1.2, abs=0.05)
    bench_file(tmp_path / "phases.txt", -0.3e-9)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["chop_margin_ns"] == pytest.approx(-0.3, abs=0.05)


def test_missing_and_garbled_runs_fail(tmp_path):
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    (tmp_path / "phases.txt").write_text("0 0 0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0 0\n")
    done, _ = run(tmp_path)
    assert done.returncode != 0 and "expected 9 columns" in done.stderr


def test_strobe_margin_takes_the_worst_cycle_and_fails_without_a_strobe():
    time = np.arange(0, 5 * PERIOD, STEP)
    sd = pulse_train(time, 10e-9, 48e-9)
    strobe = pulse_train(time, 8e-9, 40e-9)
    # one late strobe, 0.3 ns before its Sd, in the third cycle
    late = (time >= 2 * PERIOD + 9.7e-9) & (time < 2 * PERIOD + 49e-9)
    strobe = np.where((time >= 2 * PERIOD) & (time < 3 * PERIOD), np.where(late, 1.2, 0.0), strobe)
    assert strobe_margin(time, strobe, sd, 1.2, PERIOD) == pytest.approx(0.3e-9, abs=2 * STEP)
    # the same late strobe in the first cycle gives the same worst
    strobe_first = np.where(time < PERIOD, np.where((time >= 9.7e-9) & (time < 49e-9), 1.2, 0.0),
                            pulse_train(time, 8e-9, 40e-9))
    assert strobe_margin(time, strobe_first, sd, 1.2, PERIOD) == pytest.approx(0.3e-9, abs=2 * STEP)
    # a strobe after Sd rises belongs to no cycle in time
    strobe_after = pulse_train(time, 11e-9, 40e-9)
    with pytest.raises(MeasureError):
        strobe_margin(time, strobe_after, sd, 1.2, PERIOD)
    with pytest.raises(MeasureError):
        strobe_margin(time, np.zeros_like(time), sd, 1.2, PERIOD)


def test_strobe_with_sd_is_zero_margin(tmp_path):
    bench_file(tmp_path / "phases.txt", 0.4e-9, strobe_lead=0.0)
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["strobe_margin_ns"] == pytest.approx(0.0, abs=0.05)
