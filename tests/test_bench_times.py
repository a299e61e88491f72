"""Tests of the bench time summary"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from bench_times import bench_times  # noqa: E402


def run_folder(root, bench, corner, seconds, cpu=(1.0,), sub=None):
    """A run folder whose log prints one analysis time for each value in cpu."""
    folder = root / bench / corner / (sub or "")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("deck\n")
    lines = "".join(f"Total analysis time (seconds) = {value}\n" for value in cpu)
    (folder / "run.log").write_text("log\n" + lines + "Note: Simulation executed from .control section\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))
    return folder


def test_runs_add_up_by_bench_and_corner(tmp_path):
    print("bench_times: two pole samples and two dc_transfer runs")
    run_folder(tmp_path, "pole", "typ_sample_1", 60, cpu=(30.5,))
    run_folder(tmp_path, "pole", "typ_sample_2", 90, cpu=(41.0,))
    run_folder(tmp_path, "dc_transfer", "slow", 200, cpu=(150.0,), sub="dc_plus")
    run_folder(tmp_path, "dc_transfer", "slow", 100, cpu=(80.0,), sub="dc_minus")
    cpu, elapsed = bench_times(tmp_path)
    assert cpu["pole", "typ_sample_1"] == pytest.approx(30.5)
    assert cpu["pole", "typ_sample_2"] == pytest.approx(41.0)
    assert cpu["dc_transfer", "slow"] == pytest.approx(230.0)
    assert elapsed["pole", "typ_sample_2"] == pytest.approx(90)
    assert elapsed["dc_transfer", "slow"] == pytest.approx(300)


def test_every_reset_and_a_stalled_run_count(tmp_path):
    print("bench_times: a deck with two resets, and a run that stopped once")
    run_folder(tmp_path, "noise", "typ", 10, cpu=(2.0, 3.5, 4.0))
    folder = run_folder(tmp_path, "dc_transfer", "typ", 10, cpu=(100.0,), sub="dc_zero")
    (folder / "stalled.log").write_text("Timestep too small\nTotal analysis time (seconds) = 25\n")
    cpu, _ = bench_times(tmp_path)
    assert cpu["noise", "typ"] == pytest.approx(9.5)
    assert cpu["dc_transfer", "typ"] == pytest.approx(125.0)


def test_a_log_without_its_deck_and_an_empty_folder_fail(tmp_path):
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
    run_folder(tmp_path, "noise", "typ", 5)
    (tmp_path / "noise" / "typ" / "run.sp").unlink()
    with pytest.raises(SystemExit):
        bench_times(tmp_path)


def test_a_log_without_an_analysis_time_or_with_a_garbled_one_fails(tmp_path):
    run_folder(tmp_path, "loops", "typ", 5, cpu=())
    with pytest.raises(SystemExit, match="no 'Total analysis time'"):
        bench_times(tmp_path)
    run_folder(tmp_path, "loops", "typ", 5, cpu=("1.2.3",))
    with pytest.raises(SystemExit, match="not a number"):
        bench_times(tmp_path)
