"""Time of each bench in a signoff run folder"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# ngspice's rusage time: user CPU time of the analyses since the circuit was last reset
ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S*)\s*$", re.M)


def cpu_seconds(log):
    """Sum of the analysis CPU times that a run's log prints, one before each reset and one at the end."""
    values = ANALYSIS_TIME.findall(log.read_text(errors="replace"))
    if not values:
        raise SystemExit(f"error: {log} prints no 'Total analysis time' line (rusage time)")
    try:
        return sum(float(value) for value in values)
    except ValueError:
        raise SystemExit(f"error: {log} has an analysis time that is not a number: {values}")


def bench_times(spec_folder):
    """CPU and elapsed seconds of every ngspice run, summed by bench and corner.

    A run's elapsed time is from the deck's writing to the last write of its log, so it is wall time. Its
    CPU time is what ngspice reports for its analyses, and a stopped run kept as stalled.log counts too."""
    cpu = defaultdict(float)
    elapsed = defaultdict(float)
    for log in sorted(Path(spec_folder).rglob("run.log")):
        deck = log.with_name("run.sp")
        if not deck.is_file():
            raise SystemExit(f"error: {log} has no run.sp beside it")
        parts = log.relative_to(spec_folder).parts
        if len(parts) < 3:
            raise SystemExit(f"error: unexpected run folder {log.parent}")
        key = parts[0], parts[1]
        elapsed[key] += max(0.0, log.stat().st_mtime - deck.stat().st_mtime)
        cpu[key] += cpu_seconds(log)
        stalled = log.with_name("stalled.log")
        if stalled.is_file():
            cpu[key] += cpu_seconds(stalled)
    if not cpu:
        raise SystemExit(f"error: no ngspice run logs under {spec_folder}")
    return cpu, elapsed


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py RUN_FOLDER/spec")
    cpu, elapsed = bench_times(Path(sys.argv[1]))
    bench_cpu = defaultdict(float)
    bench_elapsed = defaultdict(float)
    print(f"{'bench':<14} {'corner':<24} {'CPU minutes':>12} {'elapsed run-minutes':>20}")
    for (bench, corner), seconds in sorted(cpu.items()):
        bench_cpu[bench] += seconds
        bench_elapsed[bench] += elapsed[bench, corner]
        flag = "  over 8 minutes" if seconds > 480 else ""
        print(f"{bench:<14} {corner:<24} {seconds / 60:12.2f} {elapsed[bench, corner] / 60:20.2f}{flag}")
    for bench, seconds in sorted(bench_cpu.items()):
        print(f"{bench:<14} {'all corners':<24} {seconds / 60:12.2f} {bench_elapsed[bench] / 60:20.2f}")
    print(f"{'all benches':<14} {'':<24} {sum(bench_cpu.values()) / 60:12.2f} "
          f"{sum(bench_elapsed.values()) / 60:20.2f}")


if __name__ == "__main__":
    main()
