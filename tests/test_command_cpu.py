"""Tests of the command benches' CPU report"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "command_cpu.py"


def run(*words):
    return subprocess.run([sys.executable, str(SCRIPT), *words], capture_output=True, text=True)


def test_reports_cpu_and_passes_exit_code():
    done = run(sys.executable, "-c", "sum(range(3000000))")
    assert done.returncode == 0
    line = [line for line in done.stdout.splitlines() if line.startswith("command CPU seconds:")]
    assert len(line) == 1
    children = float(line[0].split("children ")[1].split(",")[0])
    assert children > 0.01


def test_failing_command_fails_and_still_reports():
    done = run(sys.executable, "-c", "raise SystemExit(3)")
    assert done.returncode == 3
    assert "command CPU seconds:" in done.stdout


def test_missing_command_fails():
    done = run("no-such-command-here")
    assert done.returncode != 0
    assert "command CPU seconds:" in done.stdout
    assert run().returncode != 0
