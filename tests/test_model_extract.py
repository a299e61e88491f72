"""Tests of the model's parameter extraction and the agreement figure"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_agreement  # noqa: E402
import model_extract  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.18


def staircase(gain, offset=50e-6, steps=8, rail=0.9):
    """Settled outputs growing by STEP with alternating sign up to a rail, and their summing-node errors."""
    magnitude = np.minimum(STEP * np.arange(1, steps + 1), rail)
    output = magnitude * (-1.0) ** np.arange(steps)
    return output, offset - output / gain


def test_gain_table_reads_a_known_gain():
    output, summing = staircase(1000.0)
    table, rail, reached = model_extract.gain_table(output, summing, STEP)
    print("table", table, "rail", rail)
    assert reached and abs(rail - 0.9) < 1e-9
    assert [round(swing, 2) for swing, _ in table] == [0.18, 0.36, 0.54, 0.72, 0.9]
    assert all(abs(gain / 1000 - 1) < 1e-6 for _, gain in table)


def test_gain_table_stops_where_the_gain_is_lost():
    output, summing = staircase(1000.0, offset=0.0)
    summing[3] = -summing[3]
    table, rail, reached = model_extract.gain_table(output, summing, STEP)
    assert reached and len(table) == 3 and abs(rail - 4 * STEP) < 1e-9


def test_gain_table_without_a_rail():
    output, summing = staircase(300.0, rail=10)
    table, rail, reached = model_extract.gain_table(output, summing, STEP)
    assert not reached and abs(rail - 8 * STEP) < 1e-9 and len(table) == 8


def test_gain_table_wrong_sign_fails():
    output, summing = staircase(1000.0)
    with pytest.raises(MeasureError, match="fewer than two levels"):
        model_extract.gain_table(output, -summing, STEP)
    with pytest.raises(MeasureError, match="alternate"):
        model_extract.gain_table(np.abs(output), summing, STEP)


def flip_waves(tau, slew, steps=(0.5, -0.9, 0.7), period=100e-9):
    """Output flips in the transfer phase (clock low) of successive cycles: a slew, then one time constant."""
    time = np.arange(0, (len(steps) + 3) * period, 0.05e-9)
    clock = np.where((time % period) < period / 2, 1.2, 0.0)
    reset = np.where(time < 1.2 * period, 1.2, 0.0)
    output = np.zeros_like(time)
    level = 0.0
    for number, target in enumerate(steps):
        start = (number + 1.5) * period
        change = target - level
        linear = max(abs(change) - slew * tau, 0) / slew
        inside = time >= start
        elapsed = time[inside] - start
        value = np.where(elapsed < linear, level + np.sign(change) * slew * elapsed,
                         target - np.sign(change) * min(abs(change), slew * tau) * np.exp(-(elapsed - linear) / tau))
        output[inside] = value
        level = target
    return time, clock, reset, output


def test_settling_reads_time_constant_and_slew():
    time, clock, reset, output = flip_waves(2e-9, 0.2e9)
    tau, slew = model_extract.stage_settling(time, clock, reset, output, 1.2, rail=5)
    print(f"time constant {tau:.3f} ns, slew {slew:.3f} V/ns")
    assert abs(tau - 2.0) < 0.1
    assert abs(slew - 0.2) < 0.01
    # twice the time constant must read twice
    tau, _ = model_extract.stage_settling(*flip_waves(4e-9, 0.2e9), 1.2, rail=5)
    assert abs(tau - 4.0) < 0.2


def test_settling_needs_flips():
    time, clock, reset, output = flip_waves(2e-9, 0.2e9, steps=(0.1, -0.1, 0.1))
    with pytest.raises(MeasureError, match="no flip"):
        model_extract.stage_settling(time, clock, reset, output, 1.2, rail=5)


NETLIST = """* cells
.subckt saichop_ota1 a b
XMI1 d g s b sg13_lv_nmos w=80u l=0.5u ng=10 m=1
XMI2 d g s b sg13_lv_nmos w=80u l=0.5u ng=10 m=1
.ends
.subckt saichop_ota2 a b
XMI1 d g s b sg13_lv_nmos w=36e-6 l=0.5u ng=8 m=1
XMI2 d g s b sg13_lv_nmos w=36e-6 l=0.5u ng=8 m=1
.ends
.subckt saichop_comparator a b
XM1 d g s b sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XM2 d g s b sg13_lv_nmos w=8u l=0.5u ng=1 m=1
.ends
"""


def test_pelgrom_offsets():
    offsets = model_extract.pelgrom_offsets(NETLIST, 3.9e-3 * 1e-6 * 1e6)
    # 3 sqrt(2) 3.9 mV um / sqrt(40 um2)
    assert abs(offsets["offset1_v"] - 3 * math.sqrt(2) * 3.9e-3 / math.sqrt(40)) < 1e-9
    assert abs(offsets["offset2_v"] / offsets["offset1_v"] - math.sqrt(40 / 18)) < 1e-9
    with pytest.raises(MeasureError, match="differ in area"):
        model_extract.pelgrom_offsets(NETLIST.replace("XM2 d g s b sg13_lv_nmos w=8u", "XM2 d g s b sg13_lv_nmos w=9u"),
                                      3.9e-3)
    with pytest.raises(MeasureError, match="no subcircuit"):
        model_extract.pelgrom_offsets(NETLIST.replace("saichop_ota2", "nokit_ota2"), 3.9e-3)


def test_noise_split():
    figures = model_extract.noise_figures("ktc_uvrms = 80\nota1_uvrms = 60\nota2_uvrms = 30\n"
                                          "stage2_ktc_uvrms = 40\ninband_uvrms = 111.8\n")
    noise = model_extract.noise_from_figures(figures)
    assert abs(noise["noise1_vrms"] - 100e-6 * math.sqrt(32)) < 1e-12
    share = 2 / 32 - 2 / math.pi * math.sin(math.pi / 32)
    assert abs(noise["noise2_vrms"] - 50e-6 * 0.3 / math.sqrt(share)) < 1e-12
    with pytest.raises(MeasureError, match="ota2_uvrms"):
        model_extract.noise_figures("ktc_uvrms = 80\nota1_uvrms = 60\n")


def test_parameter_file_needs_every_key(tmp_path):
    parameters = {key: 0.0 for key in model_extract.KEYS}
    tables = {1: [(0.1, 1000.0), (0.5, 500.0)], 2: [(0.1, 2000.0), (0.5, 900.0)]}
    model_extract.write_parameters(tmp_path / "good.txt", parameters, tables, "test")
    assert "gain2 0.500000 900" in (tmp_path / "good.txt").read_text()
    del parameters["clip1"]
    with pytest.raises(MeasureError, match="clip1"):
        model_extract.write_parameters(tmp_path / "bad.txt", parameters, tables, "test")


def test_agreement_takes_the_worst_in_either_order():
    transistor = {"minus": -0.4916, "zero": 0.0, "plus": 0.4908}
    model = {"minus": -0.4900, "zero": 0.0004, "plus": 0.4950}
    assert abs(model_agreement.agreement_pct_fs(transistor, model) - 0.42) < 1e-9
    swapped = {"minus": -0.4958, "zero": 0.0004, "plus": 0.4924}
    assert abs(model_agreement.agreement_pct_fs(transistor, swapped) - 0.42) < 1e-9
    with pytest.raises(MeasureError, match="zero"):
        model_agreement.agreement_pct_fs(transistor, {"minus": 0.0, "plus": 0.0})


def test_dc_verdict_takes_the_worst_output_in_either_order():
    import model_bench
    full = 32768
    good = [0, 100, 200] + [int(0.8 * full)] * 10
    assert model_bench.dc_verdict(good, (0.5, 0.4), (1.0, 0.9)) == (1, pytest.approx(0.0, abs=1e-4))
    late = good[:-1] + [int(0.785 * full)]
    early = good[:3] + [int(0.785 * full)] + good[4:]
    for outputs in (late, early):
        stable, error = model_bench.dc_verdict(outputs, (0.5, 0.4), (1.0, 0.9))
        assert stable == 0 and abs(error - 0.015) < 1e-4
    # a state at its rail is not bounded, whichever stage it is
    assert model_bench.dc_verdict(good, (1.0, 0.4), (1.0, 0.9))[0] == 0
    assert model_bench.dc_verdict(good, (0.5, 0.9), (1.0, 0.9))[0] == 0
    with pytest.raises(MeasureError, match="too few"):
        model_bench.dc_verdict(good[:6], (0.5, 0.4), (1.0, 0.9))


def test_model_noise_record(tmp_path):
    import model_bench
    draws = np.random.default_rng(9).normal(0, 1e-3, (2 ** 16, 2))
    np.savetxt(tmp_path / "draws.txt", draws)
    measured = model_bench.model_noise_uvrms(tmp_path / "draws.txt")
    share = 2 / 32 - 2 / math.pi * math.sin(math.pi / 32)
    expected = 1e3 * math.sqrt(1 / 32 + share / 0.3 ** 2)
    print(f"model noise {measured:.1f} uVrms, expected {expected:.1f} uVrms")
    assert abs(measured / expected - 1) < 0.05
    np.savetxt(tmp_path / "short.txt", draws[:100])
    with pytest.raises(MeasureError, match="expected 65536 rows"):
        model_bench.model_noise_uvrms(tmp_path / "short.txt")


def ramp_waves(up, down, cycles=40, ramp=4e-3, period=100e-9):
    """Strobes on a triangle input: the decision turns 1 above up on the way up and 0 below down on the
    way down."""
    time = np.arange(0, 2 * cycles * period, 0.5e-9)
    strobe = np.where((time % period) >= period / 2, 1.2, 0.0)
    difference = np.interp(time, [0, cycles * period, 2 * cycles * period], [-ramp / 2, ramp / 2, -ramp / 2])
    decision = np.zeros_like(time)
    state = 0.0
    for start in np.arange(period / 2, time[-1], period):
        value = np.interp(start, time, difference)
        state = 1.2 if (value > up if state == 0 else value > down) else 0.0
        decision[time >= start + 1e-9] = state
    return time, strobe, difference, decision


def test_trip_points_in_both_orders():
    up, down = model_extract.trip_points(*ramp_waves(1e-3, -0.5e-3), 1.2)
    print(f"trips {up * 1e3:+.3f} and {down * 1e3:+.3f} mV")
    assert abs(up - 1e-3) < 0.15e-3 and abs(down + 0.5e-3) < 0.15e-3
    up, down = model_extract.trip_points(*ramp_waves(-0.5e-3, -1.5e-3), 1.2)
    assert abs(up + 0.5e-3) < 0.15e-3 and abs(down + 1.5e-3) < 0.15e-3


def test_trip_points_need_a_change():
    time, strobe, difference, decision = ramp_waves(1e-3, -0.5e-3)
    with pytest.raises(MeasureError, match="does not change"):
        model_extract.trip_points(time, strobe, difference, np.zeros_like(time), 1.2)
