"""Tests of the phase margin script."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import phase_margin  # noqa: E402

CASES = os.path.join(HERE, "cases")
FREQUENCY = np.logspace(3, 10, 7 * 200 + 1)


def write_loop(path, frequency, loop):
    np.savetxt(path, np.column_stack([frequency, loop.real, loop.imag]))


def poles(gain, *corners):
    loop = gain * np.ones_like(FREQUENCY, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * FREQUENCY / corner
    return loop


def test_single_pole(tmp_path):
    print("single pole: 60 dB, 100 kHz")
    gain, corner = 1000.0, 1e5
    unity = corner * np.sqrt(gain**2 - 1)
    path = tmp_path / "single.txt"
    write_loop(path, FREQUENCY, poles(gain, corner))
    margin, found, low = phase_margin.phase_margin(*phase_margin.read_loop(str(path)))
    assert found == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(unity / corner)), abs=0.2)
    assert low == pytest.approx(60.0, abs=0.01)


def test_two_poles(tmp_path):
    print("two poles: 60 dB, 10 kHz and 10 MHz")
    gain, first, second = 1000.0, 1e4, 1e7
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    path = tmp_path / "two.txt"
    write_loop(path, FREQUENCY, poles(gain, first, second))
    margin, found, _ = phase_margin.phase_margin(*phase_margin.read_loop(str(path)))
    assert 45 < expected < 60
    assert found == pytest.approx(unity, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.3)


def test_never_crosses(tmp_path):
    print("loop gain stays above unity")
    path = tmp_path / "flat.txt"
    write_loop(path, FREQUENCY, poles(1e9, 1e2))
    with pytest.raises(phase_margin.LoopError, match="never crosses"):
        phase_margin.phase_margin(*phase_margin.read_loop(str(path)))


def test_below_unity(tmp_path):
    print("loop gain below unity everywhere")
    path = tmp_path / "small.txt"
    write_loop(path, FREQUENCY, poles(0.5, 1e6))
    with pytest.raises(phase_margin.LoopError, match="below unity"):
        phase_margin.phase_margin(*phase_margin.read_loop(str(path)))


def test_positive_feedback(tmp_path):
    print("inverted loop sign")
    path = tmp_path / "inverted.txt"
    write_loop(path, FREQUENCY, -poles(1000.0, 1e5))
    with pytest.raises(phase_margin.LoopError, match="negative-feedback"):
        phase_margin.phase_margin(*phase_margin.read_loop(str(path)))


def test_missing_file(tmp_path):
    print("missing file")
    with pytest.raises(phase_margin.LoopError, match="missing"):
        phase_margin.read_loop(str(tmp_path / "absent.txt"))


@pytest.mark.parametrize("name", ["loop_garbled.txt", "loop_not_numbers.txt"])
def test_garbled_file(name):
    print(f"garbled file {name}")
    with pytest.raises(phase_margin.LoopError):
        phase_margin.read_loop(os.path.join(CASES, name))


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "phase_margin.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_prints_each_margin_once(tmp_path):
    print("whole script on four single-pole loops")
    for name in phase_margin.LOOPS:
        write_loop(tmp_path / f"loop_{name}.txt", FREQUENCY, poles(1000.0, 1e5))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    for name in phase_margin.LOOPS:
        lines = [line for line in result.stdout.splitlines() if line.startswith(f"{name}_pm_deg = ")]
        assert len(lines) == 1
        assert float(lines[0].split("=")[1]) == pytest.approx(90.06, abs=0.2)


def test_script_fails_on_missing_loop(tmp_path):
    print("whole script with one loop file absent")
    for name in phase_margin.LOOPS[:-1]:
        write_loop(tmp_path / f"loop_{name}.txt", FREQUENCY, poles(1000.0, 1e5))
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
