"""Tests of the measurement helpers"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9


def square_clock(cycles, vdd=1.2, points=200):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, vdd, 0.0)
    return time, clock


# edge detection
def test_crossings_of_a_sine_at_known_times():
    time = np.linspace(0, 1e-6, 10001)
    signal = np.sin(2 * np.pi * 1e6 * time + 0.1)
    rises = measure.crossings(time, signal, 0.0, "rise")
    falls = measure.crossings(time, signal, 0.0, "fall")
    assert rises == pytest.approx([1e-6 - 0.1 / (2 * np.pi * 1e6)], abs=1e-11)
    assert falls == pytest.approx([0.5e-6 - 0.1 / (2 * np.pi * 1e6)], abs=1e-11)


def test_crossings_reject_an_unknown_edge():
    with pytest.raises(MeasureError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.0, "both")


# sampling bit and chop
def test_sample_logic_takes_the_falling_edge_not_the_rising_one():
    time, clock = square_clock(8)
    # data changes 5 ns after each rise, alternating per cycle
    cycle = np.floor((time - 5e-9) / PERIOD).astype(int)
    data = np.where(cycle % 2 == 0, 1.2, 0.0)
    edges, (at_fall,) = measure.sample_logic(time, clock, [data], 1.2, "fall")
    assert len(edges) == 8
    assert list(at_fall) == [1, 0, 1, 0, 1, 0, 1, 0]
    # a signal that changes 20 ns after the rise is seen by the fall and missed by a rise 80 ns later
    late = np.where(((time - 20e-9) % (2 * PERIOD)) < PERIOD, 1.2, 0.0)
    _, (late_at_fall,) = measure.sample_logic(time, clock, [late], 1.2, "fall")
    _, (late_at_rise,) = measure.sample_logic(time, clock, [late], 1.2, "rise")
    assert list(late_at_fall[:4]) == [1, 0, 1, 0]
    assert list(late_at_rise[1:5]) == [0, 1, 0, 1]


def test_sample_logic_fails_on_a_level_between_rails():
    time, clock = square_clock(4)
    with pytest.raises(MeasureError, match="between levels"):
        measure.sample_logic(time, clock, [np.full_like(time, 0.6)], 1.2, "fall")


def test_sample_logic_fails_without_a_clock():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no fall edge"):
        measure.sample_logic(time, np.zeros_like(time), [np.zeros_like(time)], 1.2, "fall")


# settling search
def exponential_step(tau, step=0.4, start=10e-9):
    time = np.linspace(0, 60e-9, 60001)
    signal = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    return time, signal


def test_settling_of_an_exponential_is_tau_times_ln_1000():
    time, signal = exponential_step(4e-9)
    settle = measure.settling_time(time, signal, 10e-9, 1e-3)
    # the last sample stands in for the final value, 12.5 tau after the step
    assert settle == pytest.approx(4e-9 * math.log(1000), rel=0.01)


def test_settling_tells_a_slow_step_from_a_fast_one_in_both_orders():
    fast = measure.settling_time(*exponential_step(2e-9), 10e-9, 1e-3)
    slow = measure.settling_time(*exponential_step(4e-9), 10e-9, 1e-3)
    assert slow == pytest.approx(2 * fast, rel=0.02)
    assert measure.worst([fast, slow]) == slow
    assert measure.worst([slow, fast]) == slow


def test_settling_of_a_negative_step_and_of_ringing():
    time, signal = exponential_step(3e-9, step=-0.4)
    assert measure.settling_time(time, signal, 10e-9, 1e-3) == pytest.approx(3e-9 * math.log(1000), rel=0.01)
    ring = np.where(time < 10e-9, 0.0, 0.4 * (1 - np.exp(-(time - 10e-9) / 3e-9) * np.cos(2e9 * (time - 10e-9))))
    settle = measure.settling_time(time, ring, 10e-9, 1e-3)
    assert 3e-9 * math.log(1000) * 0.9 < settle < 3e-9 * math.log(1000) * 1.1


def test_settling_fails_on_a_flat_signal():
    time = np.linspace(0, 1e-8, 11)
    with pytest.raises(MeasureError, match="did not step"):
        measure.settling_time(time, np.ones_like(time), 0.0, 1e-3)


def test_settling_is_infinite_when_the_signal_still_moves_at_the_end():
    time = np.linspace(0, 1e-8, 101)
    assert measure.settling_time(time, time * 1e8 + 0.5 * np.sin(3e9 * time), 0.0, 1e-3) == math.inf


# power integration
def test_average_power_of_a_constant_and_of_a_ramp():
    time = np.linspace(0, 1e-6, 11)
    volts = np.full_like(time, 1.2)
    assert measure.average_power(time, volts, np.full_like(time, 1e-3), 0, 1e-6) == pytest.approx(1.2e-3)
    ramp = time / 1e-6 * 2e-3
    # the mean of a ramp from 0.5 to 1.5 mA over the middle half window is 1 mA
    assert measure.average_power(time, volts, ramp, 0.25e-6, 0.75e-6) == pytest.approx(1.2e-3)


def test_average_power_rejects_a_window_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.average_power(time, time, time, 0.5e-6, 2e-6)


# thermal noise
def test_ktc_of_one_picofarad_at_27_c():
    assert math.sqrt(measure.ktc_noise_vrms2(1e-12, 27)) == pytest.approx(64.36e-6, rel=1e-3)
    assert measure.ktc_noise_vrms2(0.5e-12, 27) == pytest.approx(2 * measure.ktc_noise_vrms2(1e-12, 27))
    with pytest.raises(MeasureError):
        measure.ktc_noise_vrms2(0.0, 27)


def test_inband_fraction():
    assert measure.inband_fraction(32) == pytest.approx(1 / 32)
    with pytest.raises(MeasureError):
        measure.inband_fraction(0.5)


# worst of several values
def test_worst_keeps_the_sign_of_the_largest_magnitude_in_both_orders():
    assert measure.worst([0.2, -0.7, 0.5]) == -0.7
    assert measure.worst([-0.7, 0.5, 0.2]) == -0.7
    assert measure.worst([0.9, -0.7]) == 0.9
    assert measure.worst([-0.7, 0.9]) == 0.9
    with pytest.raises(MeasureError):
        measure.worst([])


# reading ngspice output
def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0\n 1e-9 2.0\n\n 2e-9 3.5\n")
    time, value = measure.read_columns(good, 2)
    assert list(value) == [1.0, 2.0, 3.5]
    with pytest.raises(MeasureError, match="missing"):
        measure.read_columns(tmp_path / "absent.txt", 2)
    bad = tmp_path / "bad.txt"
    bad.write_text("0.0 1.0\n1e-9 oops\n")
    with pytest.raises(MeasureError, match="not a number"):
        measure.read_columns(bad, 2)
    with pytest.raises(MeasureError, match="expected 3 columns"):
        measure.read_columns(good, 3)
    short = tmp_path / "short.txt"
    short.write_text("0.0 1.0\n")
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.read_columns(short, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("0.0 1.0\n1e-9 nan\n")
    with pytest.raises(MeasureError, match="nan"):
        measure.read_columns(nan, 2)


def test_read_columns_skips_comments_only_when_asked(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text("# level sndr\n-6 54.5\n0 35.8\n")
    level, sndr = measure.read_columns(table, 2, comments=True)
    assert list(level) == [-6.0, 0.0] and list(sndr) == [54.5, 35.8]
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_columns(table, 2)
