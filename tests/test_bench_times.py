"""Tests of the bench time summary"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
from bench_times import bench_times, longest_run  # noqa: E402
from process_cpu import cpu_seconds, ngspice_ancestor  # noqa: E402


def process_line(seconds):
    return f"ngspice process CPU seconds: {seconds} (user {seconds}, system 0.00)\n"


def deck_run(root, bench, point, seconds, cpu="30.00"):
    """A deck bench's point folder whose ngspice printed its own CPU time."""
    folder = root / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("deck\n")
    figure = process_line(cpu) if cpu is not None else ""
    (folder / "run.log").write_text("log\n" + figure + "Note: Simulation executed from .control section\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return folder


def command_run(root, bench, point, cpu, runs):
    """A command bench's point folder with its own figure and one ngspice folder a run."""
    folder = root / bench / point
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* header\n")
    (folder / "command.log").write_text(f"dc_transfer: done\ncommand CPU seconds: {cpu} (children {cpu}, own 0.50)\n")
    for name, seconds in runs.items():
        (folder / name).mkdir()
        (folder / name / "run.sp").write_text("deck\n")
        (folder / name / "run.log").write_text(process_line(seconds))
    return folder


def test_deck_runs_add_up_by_bench_and_corner(tmp_path):
    print("bench_times: two pole samples and a noise run")
    deck_run(tmp_path, "pole", "typ_sample_1", 60, cpu="30.50")
    deck_run(tmp_path, "pole", "typ_sample_2", 90, cpu="41.00")
    deck_run(tmp_path, "noise", "slow", 20, cpu="12.25")
    cpu, elapsed, runs = bench_times(tmp_path)
    assert cpu["pole", "typ_sample_1"] == pytest.approx(30.5)
    assert cpu["pole", "typ_sample_2"] == pytest.approx(41.0)
    assert cpu["noise", "slow"] == pytest.approx(12.25)
    assert elapsed["pole", "typ_sample_2"] == pytest.approx(90)
    assert len(runs) == 3


def test_a_command_bench_counts_its_own_figure_once(tmp_path):
    print("bench_times: dc_transfer with three runs and a stalled first attempt")
    folder = command_run(tmp_path, "dc_transfer", "slow", "1500.00",
                         {"dc_minus": "480.00", "dc_zero": "510.00", "dc_plus": "470.00"})
    (folder / "dc_zero" / "stalled.log").write_text(process_line("40.00"))
    cpu, _, runs = bench_times(tmp_path)
    assert cpu == {("dc_transfer", "slow"): pytest.approx(1500.0)}
    assert runs[Path("dc_transfer/slow/dc_zero/run.log")] == pytest.approx(510.0)
    assert runs[Path("dc_transfer/slow/dc_zero/stalled.log")] == pytest.approx(40.0)


def test_longest_run_in_both_orders():
    print("bench_times: longest run, larger value first and last")
    assert longest_run({"a": 300.0, "b": 200.0}) == ("a", 300.0)
    assert longest_run({"a": 200.0, "b": 300.0}) == ("b", 300.0)
    with pytest.raises(SystemExit):
        longest_run({})


def test_a_log_without_its_deck_and_an_empty_folder_fail(tmp_path):
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
    deck_run(tmp_path, "noise", "typ", 5)
    (tmp_path / "noise" / "typ" / "run.sp").unlink()
    with pytest.raises(SystemExit, match="no run.sp"):
        bench_times(tmp_path)


def test_a_missing_or_garbled_figure_fails(tmp_path):
    print("bench_times: no figure, a garbled one, two in one log")
    deck_run(tmp_path, "loops", "typ", 5, cpu=None)
    with pytest.raises(SystemExit, match="0 'ngspice process CPU seconds:' lines"):
        bench_times(tmp_path)
    deck_run(tmp_path, "loops", "typ", 5, cpu="1.2.3")
    with pytest.raises(SystemExit, match="garbled"):
        bench_times(tmp_path)
    log = deck_run(tmp_path, "loops", "typ", 5) / "run.log"
    log.write_text(log.read_text() + process_line("2.00"))
    with pytest.raises(SystemExit, match="2 'ngspice process CPU seconds:' lines"):
        bench_times(tmp_path)


def test_a_command_without_its_figure_fails(tmp_path):
    folder = command_run(tmp_path, "dc_transfer", "typ", "100.00", {"dc_zero": "90.00"})
    (folder / "command.log").write_text("dc_transfer: done\n")
    with pytest.raises(SystemExit, match="command CPU seconds"):
        bench_times(tmp_path)
    (folder / "command.log").write_text("command CPU seconds: many (children 1, own 0)\n")
    with pytest.raises(SystemExit, match="garbled"):
        bench_times(tmp_path)


def test_stat_line_gives_user_and_system_seconds():
    print("process_cpu: utime and stime of a stat line whose name holds spaces and a bracket")
    fields = ["S", "41", "41", "41", "0", "-1", "4194560", "100", "0", "0", "0", "1234", "66"] + ["0"] * 39
    line = "4242 (ng spice) x) " + " ".join(fields) + "\n"
    assert cpu_seconds(line, 100) == (pytest.approx(12.34), pytest.approx(0.66))
    with pytest.raises(ValueError):
        cpu_seconds("4242 ngspice S 41\n", 100)
    with pytest.raises(ValueError):
        cpu_seconds("4242 (ngspice) S 41 41\n", 100)


def test_ngspice_ancestor_walks_up_the_tree(tmp_path):
    print("process_cpu: sh under ngspice under bash")
    for pid, name, parent in ((30, "sh", 20), (20, "ngspice", 10), (10, "bash", 1)):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "stat").write_text(f"{pid} ({name}) S {parent} " + " ".join(["0"] * 48) + "\n")
    assert ngspice_ancestor(30, tmp_path) == 20
    with pytest.raises(ValueError, match="no ngspice"):
        ngspice_ancestor(10, tmp_path)


def test_process_cpu_fails_outside_ngspice():
    done = subprocess.run([sys.executable, str(SCRIPTS / "process_cpu.py")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no ngspice process" in done.stderr


def test_dc_transfer_prints_the_figure_that_bench_times_reads(tmp_path, capsys):
    print("bench_times: the command figure of dc_transfer after a child that spins")
    import dc_transfer
    subprocess.run([sys.executable, "-c", "sum(range(3000000))"], check=True)
    capsys.readouterr()
    dc_transfer.report_cpu()
    printed = capsys.readouterr().out
    folder = command_run(tmp_path, "dc_transfer", "typ", "1.00", {})
    (folder / "command.log").write_text(printed)
    cpu, _, _ = bench_times(tmp_path)
    assert 0 < cpu["dc_transfer", "typ"] < 60
