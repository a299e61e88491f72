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

# case array at 110 C: units of 251.7 fF, C1 3, C2 10 and C3 20 units
UNIT = 1.5e-3 * 12.9e-6 ** 2 + 40e-12 * 4 * 12.9e-6


def one_pole(white, pole, frequency=FREQUENCY):
    """A white density in V/rtHz behind one pole."""
    return white / np.sqrt(1 + (frequency / pole) ** 2)


def one_pole_variance(white, pole, top=1e10):
    """Exact variance of one_pole from DC to top."""
    return white ** 2 * pole * math.atan(top / pole)


def write_raw(path, frequency, vectors):
    """A binary ngspice raw file of real vectors, (name, values) after the frequency."""
    names = ["frequency"] + [name for name, _ in vectors]
    header = ("Title: case\nDate: none\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(frequency)}\nVariables:\n")
    header += "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
    values = np.column_stack([frequency] + [np.asarray(column, float) for _, column in vectors]).astype("<f8")
    path.write_bytes(header.encode() + b"Binary:\n" + values.tobytes())


def network(devices, gain=2.0, frequency=FREQUENCY):
    """Vectors of a noise run from {device: {source: density}}, with ngspice's totals."""
    vectors, total = [], np.zeros_like(frequency)
    for device, sources in devices.items():
        square = sum(density ** 2 for density in sources.values())
        vectors.append((f"onoise_{device}", np.sqrt(square)))
        vectors += [(f"onoise_{device}_{source}", density) for source, density in sources.items()]
        total = total + square
    return [("inoise_spectrum", np.sqrt(total) / gain)] + vectors + [("onoise_spectrum", np.sqrt(total))]


def stage_devices(white, pole, frequency=FREQUENCY):
    """An OTA pair of unequal noise with flicker and leakage, a switch and a bench resistor."""
    rising = 1e-7 * (1e3 / frequency)
    return {
        "n.xota1.xmi1.nsg13_lv_nmos": {"idid": one_pole(white * 0.8, pole, frequency),
                                       "flicker": one_pole(3e-7 * np.sqrt(1e3 / frequency), pole, frequency),
                                       "igs": rising},
        "n.xota1.xmps1.nsg13_lv_pmos": {"idid": one_pole(white * 0.6, pole, frequency)},
        "n.xsc1.x0.nsg13_lv_pmos": {"idid": one_pole(white, pole, frequency), "ibd": rising},
        "rvrefp": {"thermal": one_pole(white * 0.1, pole, frequency),
                   "1overf": np.zeros_like(frequency)},
    }


def bench_folder(tmp_path, white=(20e-9, 8e-9, 60e-9, 25e-9), poles=(30e6, 30e6, 40e6, 40e6)):
    """A run folder with the case netlist and array ratios, quiet ties and four networks."""
    shutil.copy(CASES / "noise_cells.spice", tmp_path / "cells.spice")
    shutil.copy(CASES / "noise_cmim.txt", tmp_path / "cmim.txt")
    (tmp_path / "weights.txt").write_text(f"{20 / 3} 0.6 4.8\n")
    for phase in ("T", "S"):
        (tmp_path / f"ties_{phase}.txt").write_text(" ".join(["1e-9"] * 13) + "\n")
    (tmp_path / "tie_levels.txt").write_text(" ".join(["0.9", "0.9", "0.5", "0.5", "0.3", "0.9", "0.9", "0.6",
                                                       "0.6", "0.35"] + ["0.5"] * 3) + "\n"
                                             + " ".join(["0.9", "0.9", "0.43", "0.6", "0.3", "0.9", "0.9", "0.5",
                                                         "0.72", "0.35"]) + "\n")
    names = ["stage1_T", "stage1_S", "stage2_T", "stage2_S"]
    for name, density, pole in zip(names, white, poles):
        write_raw(tmp_path / f"noise_{name}.raw", FREQUENCY, network(stage_devices(density, pole)))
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
def test_white_density_behind_one_pole_integrates_to_its_hand_value():
    variance = noise_sum.integrated_noise(FREQUENCY, one_pole(10e-9, 20e6))
    assert variance == pytest.approx(one_pole_variance(10e-9, 20e6), rel=0.005)
    # twice the bandwidth gives twice the variance
    wide = noise_sum.integrated_noise(FREQUENCY, one_pole(10e-9, 40e6))
    assert wide / variance == pytest.approx(2.0, rel=0.01)


def test_resistor_across_a_capacitor_integrates_to_kt_over_c():
    resistance, capacitance = 1e3, 10e-12
    white = math.sqrt(4 * BOLTZMANN * 300.15 * resistance)
    density = one_pole(white, 1 / (2 * math.pi * resistance * capacitance))
    variance = noise_sum.integrated_noise(FREQUENCY, density)
    assert variance == pytest.approx(BOLTZMANN * 300.15 / capacitance, rel=0.005)
    noise_sum.check_converged(FREQUENCY, density, "one pole")


def test_a_sweep_from_a_higher_start_keeps_the_flat_part_below_it():
    # a tenth of the band lies below the first point
    frequency = np.logspace(6, 10, 81)
    variance = noise_sum.integrated_noise(frequency, one_pole(10e-9, 6e6, frequency))
    assert variance == pytest.approx(one_pole_variance(10e-9, 6e6), rel=0.005)


def test_a_density_cut_off_before_its_pole_fails():
    frequency = np.logspace(3, 7, 81)
    with pytest.raises(MeasureError, match="not converged"):
        noise_sum.check_converged(frequency, one_pole(1e-9, 1e8, frequency), "cut off")


def test_a_density_that_rises_over_the_last_decade_fails():
    density = one_pole(10e-9, 20e6)
    top = FREQUENCY > 1e9
    density[top] = density[0] * 0.016 * np.sqrt(FREQUENCY[top] / 1e9)
    with pytest.raises(MeasureError, match="does not fall"):
        noise_sum.check_converged(FREQUENCY, density, "rising")


def test_a_density_that_rises_towards_dc_fails():
    density = np.hypot(one_pole(10e-9, 20e6), 1e-7 * 1e3 / FREQUENCY)
    with pytest.raises(MeasureError, match="not white"):
        noise_sum.check_flat(FREQUENCY, density, "rising")
    noise_sum.check_flat(FREQUENCY, one_pole(10e-9, 20e6), "flat")


# device contributions
def test_flicker_and_leakage_are_left_out_and_the_rest_kept():
    devices = stage_devices(10e-9, 20e6)
    frequency, output, inputs, white, left_out = noise_sum.device_white(*zip(*[("frequency", FREQUENCY)]
                                                                            + network(devices)), "case")
    pair = white["n.xota1.xmi1.nsg13_lv_nmos"]
    assert np.allclose(pair, one_pole(8e-9, 20e6) ** 2, rtol=1e-9)
    assert np.allclose(white["rvrefp"], one_pole(1e-9, 20e6) ** 2, rtol=1e-9)
    assert np.allclose(left_out["leakage"], 2 * (1e-7 * 1e3 / FREQUENCY) ** 2, rtol=1e-9)
    assert np.all(left_out["flicker"] > 0)
    assert np.allclose(output / inputs, 2.0)


def test_contributions_that_miss_the_total_fail():
    vectors = network(stage_devices(10e-9, 20e6))
    vectors = [(name, column * 1.1 if name == "onoise_spectrum" else column) for name, column in vectors]
    with pytest.raises(MeasureError, match="miss the total"):
        noise_sum.device_white(*zip(*[("frequency", FREQUENCY)] + vectors), "case")


def test_a_run_without_contributions_fails():
    total = one_pole(10e-9, 20e6)
    vectors = [("frequency", FREQUENCY), ("inoise_spectrum", total), ("onoise_spectrum", total)]
    with pytest.raises(MeasureError, match="no device contributions"):
        noise_sum.device_white(*zip(*vectors), "case")


def test_devices_fall_into_their_groups():
    assert noise_sum.device_group("n.xota1.xmi1.nsg13_lv_nmos") == "circuit"
    assert noise_sum.device_group("n.xbias.xr1.nr1") == "circuit"
    assert noise_sum.device_group("n.xsc1.x12.nsg13_lv_pmos") == "switches"
    assert noise_sum.device_group("n.xfrontend.xmn1.nsg13_lv_nmos") == "switches"
    assert noise_sum.device_group("rvrefp") == "bench"
    assert noise_sum.device_group("r.xtie_sum1p.rseries") == "bench"
    assert noise_sum.device_label("n.xota1.xmi1.nsg13_lv_nmos") == "xota1.xmi1"


@pytest.mark.parametrize("ascending", [True, False])
def test_largest_lists_the_top_five_largest_first(ascending):
    values = [1.0, 7.0, 3.0, 9.0, 2.0, 5.0, 4.0]
    items = sorted(values) if ascending else sorted(values, reverse=True)
    contributions = {f"device{value:g}": value for value in items}
    assert [value for _, value in noise_sum.largest(contributions)] == [9.0, 7.0, 5.0, 4.0, 3.0]


# the raw file
def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, FREQUENCY, [("a", FREQUENCY * 2), ("b", FREQUENCY * 3)])
    names, columns = noise_sum.read_raw(path)
    assert names == ["frequency", "a", "b"]
    assert np.array_equal(columns[2], FREQUENCY * 3)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, FREQUENCY, [("a", FREQUENCY)])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="bytes of values"):
        noise_sum.read_raw(path)


def test_garbled_raw_header_fails(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, FREQUENCY, [("a", FREQUENCY)])
    path.write_bytes(path.read_bytes().replace(b"No. Points: 141", b"No. Points: x41"))
    with pytest.raises(MeasureError, match="point count"):
        noise_sum.read_raw(path)


def test_text_raw_file_fails(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text("Title: case\nNo. Variables: 2\nNo. Points: 2\nValues:\n 0 1 2\n")
    with pytest.raises(MeasureError, match="not a binary raw file"):
        noise_sum.read_raw(path)


# referral
def test_the_end_of_s_counts_c3_over_c1_squared_and_the_end_of_t_once():
    c1, c3 = 3 * UNIT, 20 * UNIT
    for sampling, transfer in ((4e-9, 1e-8), (1e-8, 4e-9)):
        part_s, part_t = noise_sum.stage_inband_vrms2(sampling, transfer, c1, c3, 32)
        assert part_s == pytest.approx(sampling * (20 / 3) ** 2 / 32, rel=1e-9)
        assert part_t == pytest.approx(transfer / 32, rel=1e-9)


def test_first_order_share_is_close_to_its_series():
    assert noise_sum.first_order_share(32) == pytest.approx(math.pi ** 2 / (3 * 32 ** 3), rel=0.01)
    assert noise_sum.stage2_to_input(1.0, 0.3, 32) == pytest.approx(math.pi ** 2 / (3 * 32 ** 3) / 0.09, rel=0.01)


# capacitors from the netlist
def test_case_netlist_gives_the_unit_counts():
    netlist = (CASES / "noise_cells.spice").read_text()
    area, edge = noise_sum.mim_coefficients(np.loadtxt(CASES / "noise_cmim.txt").T)
    assert area == pytest.approx(1.5e-3, rel=1e-3)
    assert edge == pytest.approx(40e-12, rel=0.02)
    stage1 = noise_sum.group_capacitance(noise_sum.mim_units(netlist, "saichop_sc1"),
                                         noise_sum.STAGE1_GROUPS, area, edge, "saichop_sc1")
    assert stage1["c1"] / UNIT == pytest.approx(3, rel=1e-3)
    assert stage1["c2"] / UNIT == pytest.approx(10, rel=1e-3)
    assert stage1["c3"] / UNIT == pytest.approx(20, rel=1e-3)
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
    assert values["ktc_uvrms"] == pytest.approx(81.9, abs=0.3)
    # only xota1's idid parts count: 0.8 and 0.6 of the white density, 1.0 in power
    hand = (one_pole_variance(8e-9, 30e6) * (20 / 3) ** 2 + one_pole_variance(20e-9, 30e6)) / 32
    assert values["ota1_uvrms"] == pytest.approx(math.sqrt(hand) * 1e6, rel=0.005)


def test_swapped_networks_move_the_figure_by_the_weight(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    straight = figures(run_script(bench_folder(tmp_path / "a")).stdout)
    swapped = figures(run_script(bench_folder(tmp_path / "b", white=(8e-9, 20e-9, 60e-9, 25e-9))).stdout)
    hand_straight = one_pole_variance(8e-9, 30e6) * (20 / 3) ** 2 + one_pole_variance(20e-9, 30e6)
    hand_swapped = one_pole_variance(20e-9, 30e6) * (20 / 3) ** 2 + one_pole_variance(8e-9, 30e6)
    assert (swapped["ota1_uvrms"] / straight["ota1_uvrms"]) ** 2 == pytest.approx(hand_swapped / hand_straight,
                                                                                 rel=0.005)


def test_script_lists_the_largest_devices_in_order(tmp_path):
    done = run_script(bench_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    start = lines.index(next(line for line in lines if "stage 1 end of S" in line))
    assert "xota1.xmi1 64.0%" in lines[start + 1] and "xota1.xmps1 36.0%" in lines[start + 2]


def test_missing_network_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "noise_stage2_S.raw").unlink()
    done = run_script(folder)
    assert done.returncode != 0 and "missing" in done.stderr


def test_nan_fails(tmp_path):
    folder = bench_folder(tmp_path)
    density = one_pole(10e-9, 20e6)
    density[10] = np.nan
    write_raw(folder / "noise_stage1_S.raw", FREQUENCY, network({"n.xota1.xmi1.nsg13_lv_nmos": {"idid": density}}))
    done = run_script(folder)
    assert done.returncode != 0 and "nan" in done.stderr


def test_unconverged_network_fails(tmp_path):
    folder = bench_folder(tmp_path)
    frequency = np.logspace(3, 7, 81)
    write_raw(folder / "noise_stage1_T.raw", frequency, network(stage_devices(10e-9, 1e8, frequency),
                                                                frequency=frequency))
    done = run_script(folder)
    assert done.returncode != 0 and "not converged" in done.stderr


def test_a_tie_that_carries_current_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "ties_S.txt").write_text(" ".join(["1e-9"] * 4 + ["3.4e-5"] + ["1e-9"] * 8) + "\n")
    done = run_script(folder)
    assert done.returncode != 0 and "cmc1 tie" in done.stderr


def test_missing_or_garbled_ties_fail(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "ties_T.txt").write_text(" ".join(["1e-9"] * 12) + "\n")
    done = run_script(folder)
    assert done.returncode != 0 and "expected 13 tie currents" in done.stderr
    (folder / "ties_T.txt").unlink()
    done = run_script(folder)
    assert done.returncode != 0 and "missing" in done.stderr


def test_a_failed_level_measurement_fails(tmp_path):
    folder = bench_folder(tmp_path)
    lines = (folder / "tie_levels.txt").read_text().splitlines()
    (folder / "tie_levels.txt").write_text(lines[0] + "\n" + " ".join(lines[1].split()[:9]) + "\n")
    done = run_script(folder)
    assert done.returncode != 0 and "measurement of the transient failed" in done.stderr
    (folder / "tie_levels.txt").write_text(lines[0].replace("0.3", "-1.2") + "\n" + lines[1] + "\n")
    done = run_script(folder)
    assert done.returncode != 0 and "outside the supply" in done.stderr


def test_weights_that_do_not_match_the_array_fail(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "weights.txt").write_text(f"{10 / 3} 0.6 4.8\n")
    done = run_script(folder)
    assert done.returncode != 0 and "stage 1 C3/C1" in done.stderr


def test_missing_temperature_fails(tmp_path):
    folder = bench_folder(tmp_path)
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(SCRIPTS / "noise_sum.py")], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_TEMP" in done.stderr
