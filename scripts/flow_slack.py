"""Worst slack of the decimator's routed timing"""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail  # noqa: E402

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
LINE = re.compile(r"^corner (\S+) (\S+) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


def corner_slacks(text):
    """Slack in ns by (corner, kind) from the 'corner NAME KIND VALUE' lines of the timing log."""
    slacks = {}
    for line in text.splitlines():
        found = LINE.match(line.strip())
        if not found:
            continue
        corner, kind, value = found.groups()
        if corner not in CORNERS or kind not in KINDS:
            raise MeasureError(f"unknown corner or check in '{line.strip()}'")
        if not NUMBER.match(value):
            raise MeasureError(f"{corner} {kind} slack '{value}' is not a number")
        if (corner, kind) in slacks:
            raise MeasureError(f"{corner} {kind} slack given twice")
        slacks[(corner, kind)] = float(value)
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in slacks]
    if missing:
        raise MeasureError(f"no slack for {', '.join(missing)}")
    return slacks


def worst(slacks, kind):
    return min(slacks[(corner, kind)] for corner in CORNERS)


def main():
    parser = argparse.ArgumentParser(description="worst slack of the decimator's routed timing")
    parser.add_argument("timing_log", type=Path)
    options = parser.parse_args()
    if not options.timing_log.is_file():
        raise MeasureError(f"{options.timing_log}: missing")
    slacks = corner_slacks(options.timing_log.read_text(errors="replace"))
    for (corner, kind), value in slacks.items():
        print(f"decimator_flow: {corner} corner, {kind} slack {value:.4f} ns", flush=True)
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
