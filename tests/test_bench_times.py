"""Tests of the bench time summary"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from bench_times import bench_times  # noqa: E402


def run_folder(root, bench, corner, seconds, sub=None):
    folder = root / bench / corner / (sub or "")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("deck\n")
    (folder / "run.log").write_text("log\n")
    os.utime(folder / "run.sp", (1000.0, 1000.0))
    os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_runs_add_up_by_bench_and_corner(tmp_path):
    run_folder(tmp_path, "pole", "typ_sample_1", 60)
    run_folder(tmp_path, "pole", "typ_sample_2", 90)
    run_folder(tmp_path, "dc_transfer", "slow", 200, "dc_plus")
    run_folder(tmp_path, "dc_transfer", "slow", 100, "dc_minus")
    times = bench_times(tmp_path)
    assert times["pole", "typ_sample_1"] == pytest.approx(60)
    assert times["pole", "typ_sample_2"] == pytest.approx(90)
    assert times["dc_transfer", "slow"] == pytest.approx(300)


def test_a_log_without_its_deck_and_an_empty_folder_fail(tmp_path):
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
    run_folder(tmp_path, "noise", "typ", 5)
    (tmp_path / "noise" / "typ" / "run.sp").unlink()
    with pytest.raises(SystemExit):
        bench_times(tmp_path)
