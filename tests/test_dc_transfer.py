"""Tests of the dc_transfer capture, power and decimator replay"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import dc_transfer  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 100e-9
STEP = 0.5e-9


def modulator_run(folder, bits, chops, release_cycle=3, supply_ma=(0.5, 0.02, 0.01, -0.004)):
    """A waves file as the deck writes it: bit and chop launch 3 ns after each clock rise."""
    cycles = release_cycle + len(bits) + 2
    time = np.arange(0, cycles * PERIOD, STEP)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    reset = np.where(time < (release_cycle - 0.25) * PERIOD, 1.2, 0.0)
    launch = np.floor((time - 3e-9) / PERIOD).astype(int) - release_cycle
    index = np.clip(launch, 0, len(bits) - 1)
    bit = np.where(launch < 0, 0.0, 1.2 * np.asarray(bits)[index])
    chop = np.where(launch < 0, 0.0, 1.2 * np.asarray(chops)[index])
    currents = [np.full_like(time, -value * 1e-3) for value in supply_ma]
    rows = np.column_stack([time, clock, reset, bit, chop, *currents])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waves.txt").write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def test_capture_pairs_each_bit_with_the_chop_of_the_same_rise(tmp_path):
    bits = [(k * 7) % 3 == 0 for k in range(dc_transfer.CYCLES)]
    chops = [k % 2 for k in range(dc_transfer.CYCLES)]
    modulator_run(tmp_path / "run", [int(b) for b in bits], chops)
    start, got_bits, got_chops, _ = dc_transfer.capture(tmp_path / "run", 1.2)
    assert start == pytest.approx(3 * PERIOD, abs=STEP)
    assert list(got_bits) == [int(b) for b in bits]
    assert list(got_chops) == chops


def test_capture_fails_on_a_short_run(tmp_path):
    modulator_run(tmp_path / "run", [1] * 40, [0, 1] * 20)
    with pytest.raises(MeasureError, match="clock rises after reset release"):
        dc_transfer.capture(tmp_path / "run", 1.2)


def test_power_counts_every_source_and_the_sinking_reference(tmp_path):
    modulator_run(tmp_path / "run", [1] * 128, [0, 1] * 64)
    start, _, _, waves = dc_transfer.capture(tmp_path / "run", 1.2)
    expected = 1.2 * 0.5 + 1.2 * 0.02 + 0.9 * 0.01 + 0.3 * 0.004
    assert dc_transfer.power_mw(start, waves, 1.2, 1.2) == pytest.approx(expected, rel=1e-6)


def replay(tmp_path, stream, chops):
    folder = tmp_path / "replay"
    folder.mkdir(exist_ok=True)
    return dc_transfer.decimate(folder, stream, chops)


def test_replay_of_full_scale_and_of_a_chopped_half_scale(tmp_path):
    chops = [k % 2 for k in range(128)]
    # bits equal to chop read +1 after chop-back, and bits opposite to chop read -1
    assert replay(tmp_path, chops, chops)[3] == 32768
    assert replay(tmp_path, [1 - c for c in chops], chops)[3] == -32768
    # three ones in four samples after chop-back is +0.5
    half = [c if k % 4 else 1 - c for k, c in enumerate(chops)]
    assert replay(tmp_path, half, chops)[3] == 16384


def test_replay_fails_without_enough_samples(tmp_path):
    with pytest.raises(MeasureError, match="outputs"):
        replay(tmp_path, [1] * 64, [0] * 64)


def test_capture_can_start_on_the_other_chop_state(tmp_path):
    chops = [k % 2 for k in range(dc_transfer.CYCLES + 1)]
    modulator_run(tmp_path / "run", [1] * (dc_transfer.CYCLES + 1), chops)
    start, _, got_chops, _ = dc_transfer.capture(tmp_path / "run", 1.2, skip=1)
    assert start == pytest.approx(4 * PERIOD, abs=STEP)
    assert got_chops[0] == 1 and len(got_chops) == dc_transfer.CYCLES


def test_stop_time_covers_the_counted_cycles():
    assert dc_transfer.stop_time(32, 0) == pytest.approx(16.15e-6, abs=1e-12)
    assert dc_transfer.stop_time(64, 0) == pytest.approx(19.35e-6, abs=1e-12)
    assert dc_transfer.stop_time(32, 1) == pytest.approx(16.25e-6, abs=1e-12)


def test_deck_copy_sets_the_parameters_and_the_stop_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    dc_transfer.write_deck(tmp_path, {"xin": -0.5, "vicm": 0.45, "resetcycles": 64}, 19.35e-6)
    deck = (tmp_path / "run.sp").read_text()
    assert ".param xin=-0.5\n" in deck and ".param vicm=0.45\n" in deck and ".param resetcycles=64\n" in deck
    assert "tran 1n 19350n 0 2n" in deck
    assert f"shell python3 {dc_transfer.ROOT}/scripts/process_cpu.py" in deck
    assert ".include /header.spice" in deck
    assert "bench_sources.inc" in deck and "../" not in deck


def test_inputs_hold_vinn_at_0p6_v_and_reach_both_cm_ends():
    for xin, vicm in dc_transfer.INPUTS.values():
        assert vicm - xin * 0.3 == pytest.approx(0.6)
    vinp = sorted(vicm + xin * 0.3 for xin, vicm in dc_transfer.INPUTS.values())
    assert vinp == pytest.approx([0.3, 0.6, 0.9])
    assert sorted(dc_transfer.INPUTS[name][1] for name in dc_transfer.CM_ENDS) == pytest.approx([0.45, 0.75])


def test_worst_error_in_both_orders():
    cases = {"a": (-0.5, 0.6), "b": (0.5, 0.6)}
    assert dc_transfer.worst_error(cases, {"a": -0.49, "b": 0.497}) == pytest.approx(1.0)
    assert dc_transfer.worst_error(cases, {"a": -0.497, "b": 0.49}) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="no sinc3 output for b"):
        dc_transfer.worst_error(cases, {"a": -0.5})


def fake_ngspice(tmp_path, monkeypatch, script):
    """Put a shell script named ngspice first on PATH and set the environment that signoff gives a command."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text("#!/bin/sh\n" + script)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    for name, value in (("SIGNOFF_DIR", str(tmp_path / "runs")), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_HEADER", "/header.spice"), ("SIGNOFF_NETLIST", "/cells.spice")):
        monkeypatch.setenv(name, value)


def test_a_failing_ngspice_run_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(MeasureError, match="exit code 1"):
        dc_transfer.run_cases({"a": (0.5, 0.6)})


def test_a_stalled_run_fails_and_is_not_rerun(tmp_path, monkeypatch):
    print("dc_transfer: a run that stops on a time step fails the bench at once")
    fake_ngspice(
        tmp_path, monkeypatch,
        "echo run >> count.txt; echo 'doAnalyses: TRAN:  Timestep too small; time = 4.01e-06'; exit 1\n")
    with pytest.raises(MeasureError, match="exit code 1 in dc_a"):
        dc_transfer.run_cases({"a": (0.5, 0.6)})
    folder = tmp_path / "runs" / "dc_a"
    assert (folder / "count.txt").read_text() == "run\n"
    assert not (folder / "stalled.log").exists()
    deck = (folder / "run.sp").read_text()
    assert "tran 1n 16150n 0 2n" in deck
    assert ".options klu reltol=1e-3 trtol=20" in deck
    assert "$ROOT" not in deck


def test_any_failing_run_is_started_once(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo run >> count.txt; echo 'Error: unable to open'; exit 1\n")
    with pytest.raises(MeasureError, match="exit code 1"):
        dc_transfer.run_cases({"a": (0.5, 0.6)})
    assert (tmp_path / "runs" / "dc_a" / "count.txt").read_text() == "run\n"


def test_runs_go_in_parallel(tmp_path, monkeypatch):
    print("dc_transfer: run b waits for run a, which must already be running")
    fake_ngspice(
        tmp_path, monkeypatch,
        "case $(pwd) in\n"
        "*dc_a) touch started.txt; for step in $(seq 100); do [ -f ../dc_b/seen.txt ] && exit 0; sleep 0.1; done; exit 3 ;;\n"
        "*) for step in $(seq 100); do [ -f ../dc_a/started.txt ] && touch seen.txt && exit 0; sleep 0.1; done; exit 3 ;;\n"
        "esac\n")
    folders = {}
    for name in ("a", "b"):
        folders[name] = tmp_path / f"dc_{name}"
        folders[name].mkdir()
        (folders[name] / "run.sp").write_text("title\ntran 1n 16150n 0 2n\n.end\n")
    assert dc_transfer.run_ngspice(folders) == {"a": 0, "b": 0}
