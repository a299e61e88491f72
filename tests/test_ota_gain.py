"""Tests of the OTA gain staircase measurement"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import ota_gain  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9


def staircase(count=11, step=0.05):
    """Alternating outputs of growing size, as the resonator makes them."""
    return np.array([(-1) ** k * step * (k + 1) for k in range(count)])


def error_for(output, gain_of):
    """Summing-node error of an amplifier whose incremental gain depends on the output."""
    grid = np.linspace(-0.7, 0.7, 14001)
    slope = -1 / gain_of(grid)
    error = np.concatenate([[0], np.cumsum((slope[1:] + slope[:-1]) / 2 * np.diff(grid))])
    error -= np.interp(0.0, grid, error)
    return np.interp(output, grid, error) + 150e-6


def test_a_flat_gain_is_found_exactly():
    output = staircase()
    summing = error_for(output, lambda y: np.full_like(y, 2000.0))
    assert ota_gain.lowest_gain_db(output, summing, 0.3) == pytest.approx(20 * math.log10(2000), abs=0.01)


def test_the_lowest_gain_is_taken_whichever_end_is_worse():
    output = staircase()
    # gain falls towards the positive end in one amplifier and towards the negative end in the other
    for sign in (+1, -1):
        summing = error_for(output, lambda y: 3000.0 - 2000.0 * np.clip(sign * y, 0, None) / 0.5)
        low = ota_gain.lowest_gain_db(output, summing, 0.3)
        wide = ota_gain.lowest_gain_db(output, summing, 0.5)
        assert 20 * math.log10(1700) < low < 20 * math.log10(2100)
        assert wide < low - 3


def test_a_gain_half_as_large_reads_6_db_lower():
    output = staircase()
    high = ota_gain.lowest_gain_db(output, error_for(output, lambda y: np.full_like(y, 2000.0)), 0.3)
    low = ota_gain.lowest_gain_db(output, error_for(output, lambda y: np.full_like(y, 1000.0)), 0.3)
    assert high - low == pytest.approx(6.02, abs=0.01)


def test_a_summing_node_of_the_wrong_sign_fails():
    output = staircase()
    with pytest.raises(MeasureError, match="does not fall"):
        ota_gain.lowest_gain_db(output, -error_for(output, lambda y: np.full_like(y, 2000.0)), 0.3)


def test_a_staircase_too_short_fails():
    output = staircase(count=4)
    with pytest.raises(MeasureError):
        ota_gain.lowest_gain_db(output, error_for(output, lambda y: np.full_like(y, 2000.0)), 0.3)


def test_bench_output_end_to_end(tmp_path):
    output = staircase()
    summing = error_for(output, lambda y: np.full_like(y, 1500.0))
    time = np.arange(0, (len(output) + 2.9) * PERIOD, 0.5e-9)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    reset = np.where(time < 1.75 * PERIOD, 1.2, 0.0)
    # the state set in the transfer phase of cycle k is held until that phase ends at the rise of cycle k+1
    cycle = np.floor((time - 2.5 * PERIOD) / PERIOD).astype(int)
    index = np.clip(cycle, 0, len(output) - 1)
    y = np.where(cycle < 0, 0.0, output[index])
    v = np.where(cycle < 0, 0.0, summing[index])
    rows = np.column_stack([time, clock, reset, y, v])
    (tmp_path / "staircase.txt").write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    # margins that follow the output, lowest in the sink at the most negative output
    sink = 0.05 + 0.2 * y
    cascode = np.full_like(y, 0.08)
    lines = ["time margin_mns1 margin_mpc2"] + [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(time, sink, cascode)]
    (tmp_path / "margins.txt").write_text("\n".join(lines) + "\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDDD": "1.2", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPTS / "ota_gain.py")], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"min_db = {20 * math.log10(1500):.3f}" in done.stdout
    # the staircase reaches -0.30 V exactly, where the sink margin is 0.05 - 0.06 = -10 mV
    assert "sat_margin_mv = -10.0" in done.stdout
    assert "in mns1" in done.stdout


def test_missing_input_fails(tmp_path):
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPTS / "ota_gain.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr


def margin_case(first, second):
    """Two devices over five settled outputs, with their margins as functions of the output."""
    output = np.array([-0.35, -0.3, 0.0, 0.3, 0.35])
    ends = np.arange(5) * PERIOD + 90e-9
    time = np.arange(0, 6 * PERIOD, 1e-9)
    held = np.interp(time, ends, output)
    return ends, output, time, np.array([first(held), second(held)])


def test_the_margin_is_read_at_the_edges_not_beyond():
    ends, output, time, margins = margin_case(lambda y: 0.1 + y, lambda y: np.full_like(y, 0.2))
    margin, device, edge = ota_gain.saturation_margin(ends, output, ["mnc1", "mpc2"], time, margins)
    assert margin == pytest.approx(-0.2, abs=1e-9)
    assert device == "mnc1" and edge == pytest.approx(-0.3)


def test_the_worst_device_is_taken_in_either_order():
    low = lambda y: np.full_like(y, 0.03)
    high = lambda y: np.full_like(y, 0.09)
    for first, second, name in ((low, high, "mns1"), (high, low, "mpc2")):
        ends, output, time, margins = margin_case(first, second)
        margin, device, _ = ota_gain.saturation_margin(ends, output, ["mns1", "mpc2"], time, margins)
        assert margin == pytest.approx(0.03) and device == name


def test_the_worse_edge_is_taken_in_either_order():
    for sign, edge in ((+1, 0.3), (-1, -0.3)):
        ends, output, time, margins = margin_case(lambda y: 0.1 - sign * y, lambda y: np.full_like(y, 0.5))
        margin, _, found = ota_gain.saturation_margin(ends, output, ["a", "b"], time, margins)
        assert margin == pytest.approx(-0.2, abs=1e-9) and found == pytest.approx(edge)


def test_a_staircase_short_of_the_edges_fails():
    ends, output, time, margins = margin_case(lambda y: y, lambda y: y)
    with pytest.raises(MeasureError, match="within"):
        ota_gain.saturation_margin(ends, output * 0.5, ["a", "b"], time, margins)


def test_garbled_margins_fail(tmp_path):
    path = tmp_path / "margins.txt"
    path.write_text("time margin_mi1\n0 0.1\n1e-9 x\n")
    with pytest.raises(MeasureError, match="not a number"):
        ota_gain.read_margins(path)
    path.write_text("time margin_mi1\n0 0.1 0.2\n1e-9 0.1 0.2\n")
    with pytest.raises(MeasureError, match="columns"):
        ota_gain.read_margins(path)
    with pytest.raises(MeasureError, match="missing"):
        ota_gain.read_margins(tmp_path / "none.txt")


def test_an_output_that_saturates_beyond_the_span_is_not_judged():
    output = staircase()
    summing = error_for(output, lambda y: np.full_like(y, 2000.0))
    # the outputs beyond +-0.45 V move no further in error, as a saturated OTA leaves them
    summing = np.where(np.abs(output) > 0.45, summing[np.argmin(np.abs(output - 0.3))], summing)
    assert ota_gain.lowest_gain_db(output, summing, 0.3) == pytest.approx(20 * math.log10(2000), abs=0.01)
    with pytest.raises(MeasureError, match="does not fall"):
        ota_gain.lowest_gain_db(output, summing, 0.5)


def test_transfer_ends_skip_the_phase_that_reset_release_cuts_short():
    for period in (100e-9, 200e-9):
        print(f"ota_gain: transfer ends with a {period * 1e9:.0f} ns clock")
        time = np.arange(0, 12 * period, period / 200)
        clock = np.where(((time - 10e-9) % period) < period / 2, 1.2, 0.0)
        clock[time < 10e-9] = 0.0
        release_at = 10e-9 + 2.75 * period
        reset = np.where(time < release_at, 1.2, 0.0)
        ends = ota_gain.transfer_ends(time, clock, reset, 1.2)
        # the rise at 3 periods is skipped, the next one ends the first counted phase
        assert ends[0] == pytest.approx(10e-9 + 4 * period - ota_gain.SETTLED_LEAD, abs=period / 100)
        assert np.diff(ends) == pytest.approx(np.full(len(ends) - 1, period), abs=period / 100)
