"""Tests of the decimator flow's worst slack"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flow_slack  # noqa: E402
from measure import MeasureError  # noqa: E402

LOG = """[INFO] reading
corner slow setup 23.1438
corner slow hold 0.4030
corner fast setup 27.1330
corner fast hold 0.1680
Startpoint: phase[0]
"""


def test_worst_of_both_corners():
    slacks = flow_slack.corner_slacks(LOG)
    assert flow_slack.worst(slacks, "setup") == pytest.approx(23.1438)
    assert flow_slack.worst(slacks, "hold") == pytest.approx(0.168)


def test_worst_in_either_order():
    swapped = LOG.replace("slow setup 23.1438", "slow setup 27.9999").replace("fast setup 27.1330", "fast setup -0.5")
    slacks = flow_slack.corner_slacks(swapped)
    assert flow_slack.worst(slacks, "setup") == pytest.approx(-0.5)
    swapped = LOG.replace("slow hold 0.4030", "slow hold 0.0100")
    assert flow_slack.worst(flow_slack.corner_slacks(swapped), "hold") == pytest.approx(0.01)


def test_missing_corner_fails():
    with pytest.raises(MeasureError, match="fast hold"):
        flow_slack.corner_slacks(LOG.replace("corner fast hold 0.1680\n", ""))


def test_garbled_slack_fails():
    with pytest.raises(MeasureError, match="not a number"):
        flow_slack.corner_slacks(LOG.replace("0.4030", "INF"))
    with pytest.raises(MeasureError, match="twice"):
        flow_slack.corner_slacks(LOG + "corner slow setup 1.0\n")


def test_script_prints_figures(tmp_path):
    log = tmp_path / "timing.log"
    log.write_text(LOG)
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_slack.py"), str(log)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "setup_slack_ns = 23.1438" in done.stdout
    assert "hold_slack_ns = 0.1680" in done.stdout


def test_script_fails_on_missing_log(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_slack.py"), str(tmp_path / "none.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
