"""Tests of the reference sinc3 that the decimator bench checks against"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "benches" / "sinc3_reference.sv", ROOT / "tests" / "sinc3_reference_test.sv"]
# first two outputs of a constant +1 stream: the sums of the first 32 and 64 of the 94 taps
PARTIAL = [5984, 27808]
FULL_SCALE = 32768


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    binary = tmp_path_factory.mktemp("sinc3") / "sinc3_reference_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES)], check=True)
    return binary


def run(driver, tmp_path, pairs, timing="rise"):
    """Drive the reference with (bit, chop) pairs; returns the exit code, the outputs and the log."""
    stream = tmp_path / "stream.txt"
    stream.write_text("".join(f"{b} {c}\n" for b, c in pairs))
    done = subprocess.run(["vvp", "-n", str(driver), f"+stream={stream}", f"+timing={timing}"],
                          capture_output=True, text=True)
    print(done.stdout, done.stderr)
    outputs = [int(word) for word in re.findall(r"^reference output (-?\d+)$", done.stdout, re.M)]
    return done.returncode, outputs, done.stdout + done.stderr


def chops(count):
    return [k % 2 for k in range(count)]


def test_bits_matching_chop_settle_to_plus_full_scale(driver, tmp_path):
    code, outputs, _ = run(driver, tmp_path, [(c, c) for c in chops(160)])
    assert code == 0
    assert outputs == PARTIAL + [FULL_SCALE] * 3


def test_bits_opposite_to_chop_settle_to_minus_full_scale(driver, tmp_path):
    code, outputs, _ = run(driver, tmp_path, [(1 - c, c) for c in chops(128)])
    assert code == 0
    assert outputs == [-value for value in PARTIAL] + [-FULL_SCALE] * 2


def test_three_ones_in_four_settle_to_half_scale(driver, tmp_path):
    pairs = [(c if k % 4 else 1 - c, c) for k, c in enumerate(chops(192))]
    code, outputs, _ = run(driver, tmp_path, pairs)
    assert code == 0
    assert outputs[2:] == [FULL_SCALE // 2] * 4


def test_one_step_in_the_stream_weighs_the_taps(driver, tmp_path):
    # +1 for the first 32 samples and -1 after, so each output weighs the first block with the taps that
    # reach it: taps 0 to 31 in the first output, 32 to 63 in the second and 64 to 93 in the third
    pairs = [(c if k < 32 else 1 - c, c) for k, c in enumerate(chops(128))]
    code, outputs, _ = run(driver, tmp_path, pairs)
    assert code == 0
    first, second, third = PARTIAL[0], PARTIAL[1] - PARTIAL[0], FULL_SCALE - PARTIAL[1]
    assert outputs == [first, second - first, third - (FULL_SCALE - third), -FULL_SCALE]
    assert outputs == [5984, 15840, -22848, -32768]


def test_chop_moving_after_the_sampling_fall_keeps_the_pairing(driver, tmp_path):
    code, outputs, _ = run(driver, tmp_path, [(c, c) for c in chops(128)], timing="dr9")
    assert code == 0
    assert outputs == PARTIAL + [FULL_SCALE] * 2


@pytest.mark.parametrize("level", ["z", "x"])
def test_a_missing_or_garbled_bit_fails(driver, tmp_path, level):
    pairs = [(c, c) for c in chops(64)]
    pairs[40] = (level, pairs[40][1])
    code, _, log = run(driver, tmp_path, pairs)
    assert code != 0
    assert "unknown input" in log


def test_a_garbled_chop_fails(driver, tmp_path):
    pairs = [(c, c) for c in chops(64)]
    pairs[7] = (pairs[7][0], "x")
    code, _, log = run(driver, tmp_path, pairs)
    assert code != 0
    assert "unknown input" in log


def test_a_missing_stream_fails(driver, tmp_path):
    done = subprocess.run(["vvp", "-n", str(driver), f"+stream={tmp_path / 'none.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr
