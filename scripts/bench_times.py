"""Time of each bench in a signoff run folder"""

import sys
from collections import defaultdict
from pathlib import Path


def bench_times(spec_folder):
    """Elapsed seconds of every ngspice run, summed by bench and corner.

    A run's time is from the deck's writing to the last write of its log. It is wall time, which
    equals CPU time only while no more runs than cores share the machine, so CI prints the CPU time
    of the whole run beside it."""
    times = defaultdict(float)
    for log in sorted(Path(spec_folder).rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.is_file():
            raise SystemExit(f"error: {log} has no run.sp beside it")
        parts = log.relative_to(spec_folder).parts
        if len(parts) < 3:
            raise SystemExit(f"error: unexpected run folder {log.parent}")
        bench, corner = parts[0], parts[1]
        times[bench, corner] += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
    if not times:
        raise SystemExit(f"error: no ngspice run logs under {spec_folder}")
    return times


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py RUN_FOLDER/spec")
    times = bench_times(Path(sys.argv[1]))
    totals = defaultdict(float)
    print(f"{'bench':<14} {'corner':<24} {'elapsed run-minutes':>20}")
    for (bench, corner), seconds in sorted(times.items()):
        totals[bench] += seconds
        flag = "  over 8 minutes" if seconds > 480 else ""
        print(f"{bench:<14} {corner:<24} {seconds / 60:20.2f}{flag}")
    for bench, seconds in sorted(totals.items()):
        print(f"{bench:<14} {'all corners':<24} {seconds / 60:20.2f}")
    print(f"{'all benches':<14} {'':<24} {sum(totals.values()) / 60:20.2f}")


if __name__ == "__main__":
    main()
