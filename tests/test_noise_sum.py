"""Tests of the thermal noise sum"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))
import noise_sum  # noqa: E402
from measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(3, 10, 141)


def one_pole(resistance, capacitance, temperature_c, frequency=FREQUENCY):
    """Output density of a resistor across a capacitor, V/rtHz."""
    corner = 1 / (2 * math.pi * resistance * capacitance)
    white = 4 * BOLTZMANN * (temperature_c + 273.15) * resistance
    return np.sqrt(white / (1 + (frequency / corner) ** 2))


def write_network(path, density, gain, frequency=FREQUENCY):
    rows = np.column_stack([frequency, density, density / gain])
    path.write_text("".join(" ".join(f"{x:.10e}" for x in row) + "\n" for row in rows))


def bench_folder(tmp_path, gains=(3.5, 1.06, 4.2, 1.16)):
    """A run folder with the case netlist, reference capacitors and four one-pole networks."""
    shutil.copy(CASES / "noise_cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / "noise_cmim.txt", tmp_path / "cmim.txt")
    names = ["stage1_T", "stage1_S", "stage2_T", "stage2_S"]
    for name, gain, resistance in zip(names, gains, (1e3, 300.0, 2e3, 600.0)):
        write_network(tmp_path / f"noise_{name}.txt", one_pole(resistance, 5e-12, 110) * gain, gain)
    return tmp_path


def run_script(folder, temperature="110"):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_TEMP": temperature, "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(SCRIPTS / "noise_sum.py")], env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.MULTILINE)}


# kT/C of stage 1
def test_ktc_matches_the_hand_value_at_110_c():
    kt = BOLTZMANN * 383.15
    c1, c3 = 0.75e-12, 5e-12
    hand = math.sqrt(2 * (2 * kt / c1 + 2 * kt * c3 / c1 ** 2) / 32)
    value = math.sqrt(noise_sum.ktc_inband_vrms2(c1, c3, 110, 32))
    assert value == pytest.approx(hand, rel=1e-6)
    assert value == pytest.approx(82.2e-6, abs=0.5e-6)


def test_ktc_with_c1_and_c3_swapped_reads_far_lower():
    assert math.sqrt(noise_sum.ktc_inband_vrms2(5e-12, 0.75e-12, 110, 32)) < 20e-6


# integration
def test_one_pole_integrates_to_kt_over_c():
    density = one_pole(1e3, 10e-12, 27)
    variance = noise_sum.integrated_noise(FREQUENCY, density)
    assert variance == pytest.approx(BOLTZMANN * 300.15 / 10e-12, rel=0.01)
    noise_sum.check_converged(FREQUENCY, density, "one pole")


def test_flicker_below_the_white_floor_is_left_out():
    # a 3 MHz pole with a 1/f part of 300 kHz corner, in units of the white density squared
    pole, corner = 3e6, 3e5
    density = np.sqrt(1 / (1 + (FREQUENCY / pole) ** 2) + corner / FREQUENCY)
    floored = noise_sum.white_floor(FREQUENCY, density)
    held = 1 / (1 + (1e6 / pole) ** 2) + corner / 1e6
    white_above = pole * (math.pi / 2 - math.atan(1e6 / pole) - math.atan(pole / 1e10))
    flicker_above = corner * math.log(1e10 / 1e6)
    hand = held * (1e6 - 1e3) + white_above + flicker_above
    assert noise_sum.integrated_noise(FREQUENCY, floored) == pytest.approx(hand, rel=0.01)
    # the whole density reads about a quarter higher
    assert noise_sum.integrated_noise(FREQUENCY, density) > 1.2 * hand
    above = FREQUENCY > noise_sum.WHITE_FROM
    assert np.array_equal(floored[above], density[above])


def test_a_sweep_that_starts_above_the_floor_fails():
    frequency = np.logspace(7, 10, 61)
    with pytest.raises(MeasureError, match="does not span"):
        noise_sum.white_floor(frequency, one_pole(300.0, 5e-12, 110, frequency))


def test_the_phase_parts_add_to_the_whole_and_follow_their_networks():
    c1, c2, c3 = 0.75e-12, 2.5e-12, 5e-12
    quiet, loud = (1e-10, 3.0), (4e-10, 1.1)
    for transfer, sampling in ((quiet, loud), (loud, quiet)):
        part_t, part_s = noise_sum.ota_phase_vrms2(transfer, sampling, c1, c2, c3, 32)
        assert part_t + part_s == pytest.approx(noise_sum.ota_inband_vrms2(transfer, sampling, c1, c2, c3, 32))
        assert part_t / part_s == pytest.approx(
            (transfer[0] / transfer[1] ** 2 * ((c1 + c3) / c1) ** 2)
            / (sampling[0] / sampling[1] ** 2 * (2 * c2 * sampling[1] / c1) ** 2))


def test_a_density_cut_off_before_its_pole_fails():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasureError, match="not converged"):
        noise_sum.check_converged(frequency, one_pole(1e3, 1e-12, 27, frequency), "cut off")


def test_a_flat_floor_at_the_top_fails():
    density = np.hypot(one_pole(1e3, 10e-12, 27), 0.2 * one_pole(1e3, 10e-12, 27)[0])
    with pytest.raises(MeasureError, match="not converged"):
        noise_sum.check_converged(FREQUENCY, density, "floor")


def test_a_density_that_rises_over_the_last_decade_fails():
    density = one_pole(1e3, 10e-12, 27)
    top = FREQUENCY > 1e9
    density[top] = density[0] * 0.016 * np.sqrt(FREQUENCY[top] / 1e9)
    with pytest.raises(MeasureError, match="does not fall"):
        noise_sum.check_converged(FREQUENCY, density, "rising")


# weighting of the two samples
@pytest.mark.parametrize("dominant", ["T", "S"])
def test_the_dominant_sample_carries_its_own_weight(dominant):
    c1, c2, c3 = 0.75e-12, 2.5e-12, 5e-12
    big, small = 1e-8, 1e-16
    transfer = (big if dominant == "T" else small, 3.5)
    sampling = (big if dominant == "S" else small, 1.06)
    value = noise_sum.ota_inband_vrms2(transfer, sampling, c1, c2, c3, 32)
    if dominant == "T":
        expected = big / 3.5 ** 2 * ((c1 + c3) / c1) ** 2 / 32
    else:
        expected = big / 1.06 ** 2 * (2 * (c2 + 0.06 * c2) / c1) ** 2 / 32
    assert value == pytest.approx(expected, rel=1e-3)


def test_equal_output_noise_weighs_the_two_samples_differently():
    c1, c2, c3 = 0.75e-12, 2.5e-12, 5e-12
    t_only = noise_sum.ota_inband_vrms2((1e-8, 1.0), (0.0, 1.0), c1, c2, c3, 32)
    s_only = noise_sum.ota_inband_vrms2((0.0, 1.0), (1e-8, 1.0), c1, c2, c3, 32)
    assert t_only / s_only == pytest.approx(((c1 + c3) / (2 * c2)) ** 2, rel=1e-9)


# stage 2 through stage 1
def test_first_order_share_is_close_to_its_series():
    assert noise_sum.first_order_share(32) == pytest.approx(math.pi ** 2 / (3 * 32 ** 3), rel=0.01)
    assert noise_sum.stage2_to_input(1.0, 0.3, 32) == pytest.approx(math.pi ** 2 / (3 * 32 ** 3) / 0.09, rel=0.01)


# capacitors from the netlist
def test_case_netlist_gives_the_unit_counts():
    netlist = (CASES / "noise_cells.spice").read_text()
    area, edge = noise_sum.mim_coefficients(np.loadtxt(CASES / "noise_cmim.txt").T)
    assert area == pytest.approx(1.5e-3, rel=1e-3)
    assert edge == pytest.approx(40e-12, rel=0.02)
    unit = 1.5e-3 * 12.9e-6 ** 2 + 40e-12 * 4 * 12.9e-6
    stage1 = noise_sum.group_capacitance(noise_sum.mim_units(netlist, "saichop_sc1"),
                                         noise_sum.STAGE1_GROUPS, area, edge, "saichop_sc1")
    assert stage1["c1"] / unit == pytest.approx(3, rel=1e-3)
    assert stage1["c2"] / unit == pytest.approx(10, rel=1e-3)
    assert stage1["c3"] / unit == pytest.approx(20, rel=1e-3)
    stage2 = noise_sum.group_capacitance(noise_sum.mim_units(netlist, "saichop_sc2"),
                                         noise_sum.STAGE2_GROUPS, area, edge, "saichop_sc2")
    assert [round(stage2[k] / stage2["cd"] * 3) for k in ("c1", "cd", "c2", "c3")] == [5, 3, 12, 24]


def test_unequal_sides_fail():
    netlist = (CASES / "noise_cells.spice").read_text().replace("sumn outn cap_cmim w=12.9u l=12.9u m=10",
                                                                "sumn outn cap_cmim w=12.9u l=12.9u m=9")
    with pytest.raises(MeasureError, match="differs between sides"):
        noise_sum.group_capacitance(noise_sum.mim_units(netlist, "saichop_sc1"),
                                    noise_sum.STAGE1_GROUPS, 1.5e-3, 40e-12, "saichop_sc1")


# the script on a run folder
def test_script_prints_every_part_and_their_sum(tmp_path):
    done = run_script(bench_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    parts = ("ktc_uvrms", "ota1_uvrms", "ota2_uvrms", "stage2_ktc_uvrms")
    assert values["inband_uvrms"] == pytest.approx(math.sqrt(sum(values[k] ** 2 for k in parts)), rel=1e-3)
    # C1 = 3 and C3 = 20 units of 251.7 fF at 110 C
    assert values["ktc_uvrms"] == pytest.approx(81.9, abs=0.3)
    # stage 1 T and S from one-pole networks of 5 pF, referred and weighted by hand
    ktc5 = BOLTZMANN * 383.15 / 5e-12
    c1, c2, c3 = 3 * 251.7e-15, 10 * 251.7e-15, 20 * 251.7e-15
    hand = (ktc5 * ((c1 + c3) / c1) ** 2 + ktc5 * (2 * c2 * 1.06 / c1) ** 2) / 32
    assert values["ota1_uvrms"] == pytest.approx(math.sqrt(hand) * 1e6, rel=0.01)


def test_missing_network_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "noise_stage2_S.txt").unlink()
    done = run_script(folder)
    assert done.returncode != 0 and "missing" in done.stderr


def test_garbled_line_fails(tmp_path):
    folder = bench_folder(tmp_path)
    path = folder / "noise_stage1_T.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    done = run_script(folder)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_nan_fails(tmp_path):
    folder = bench_folder(tmp_path)
    path = folder / "noise_stage1_S.txt"
    lines = path.read_text().splitlines()
    words = lines[10].split()
    lines[10] = f"{words[0]} nan {words[2]}"
    path.write_text("\n".join(lines) + "\n")
    done = run_script(folder)
    assert done.returncode != 0 and "nan" in done.stderr


def test_unconverged_network_fails(tmp_path):
    folder = bench_folder(tmp_path)
    frequency = np.logspace(3, 7, 81)
    write_network(folder / "noise_stage1_T.txt", one_pole(1e3, 5e-12, 110, frequency), 3.5, frequency)
    done = run_script(folder)
    assert done.returncode != 0 and "not converged" in done.stderr


def test_missing_temperature_fails(tmp_path):
    folder = bench_folder(tmp_path)
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPTS / "noise_sum.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_TEMP" in done.stderr
