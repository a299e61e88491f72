"""Time of each bench in a signoff run folder"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# the lines that scripts/process_cpu.py (at the end of every deck) and each command bench print
FIGURES = {
    "process": ("ngspice process CPU seconds:", re.compile(r"ngspice process CPU seconds: (\S+) \(user \S+, system \S+\)")),
    "command": ("command CPU seconds:", re.compile(r"command CPU seconds: (\S+) \(children \S+, own \S+\)")),
}
RUN_LIMIT_SECONDS = 480


def cpu_figures(log, kind):
    """Every CPU figure of the given kind that a log prints, in seconds; a line that starts like one must parse."""
    prefix, pattern = FIGURES[kind]
    values = []
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith(prefix):
            continue
        found = pattern.fullmatch(line.strip())
        try:
            values.append(float(found[1]))
        except (TypeError, ValueError):
            raise SystemExit(f"error: {log} has a garbled CPU line: {line.strip()[:80]}") from None
    return values


def one_figure(log, kind):
    values = cpu_figures(log, kind)
    if len(values) != 1:
        raise SystemExit(f"error: {log} prints {len(values)} '{FIGURES[kind][0]}' lines, expected one")
    return values[0]


def bench_times(spec_folder):
    """CPU seconds by bench and corner, elapsed seconds by bench and corner, and CPU seconds of every ngspice run.

    A deck bench's point folder holds run.log, whose ngspice prints its own CPU. A command bench's folder holds
    command.log, which prints the CPU of the command and all its children, so the ngspice runs under it are not
    added again. Their own figures, where they print one, count only towards the longest run, and so does a
    stopped run kept as stalled.log."""
    spec_folder = Path(spec_folder)
    cpu = {}
    elapsed = {}
    runs = {}
    points = sorted({log.parent for name in ("run.log", "command.log") for log in spec_folder.glob(f"*/*/{name}")})
    for folder in points:
        key = folder.parent.name, folder.name
        command = folder / "command.log"
        if command.is_file():
            cpu[key] = one_figure(command, "command")
            started = folder / "header.spice"
            finished = command
        else:
            started, finished = folder / "run.sp", folder / "run.log"
            if not started.is_file():
                raise SystemExit(f"error: {finished} has no run.sp beside it")
            cpu[key] = runs[finished.relative_to(spec_folder)] = one_figure(finished, "process")
        if started.is_file():
            elapsed[key] = max(0.0, finished.stat().st_mtime - started.stat().st_mtime)
        else:
            elapsed[key] = 0.0
        if command.is_file():
            for log in sorted(folder.rglob("*.log")):
                if log.name in ("run.log", "stalled.log") and log.parent != folder:
                    for index, value in enumerate(cpu_figures(log, "process")):
                        name = log.relative_to(spec_folder)
                        runs[name.with_name(f"{name.name}.{index}") if index else name] = value
    if not cpu:
        raise SystemExit(f"error: no run.log or command.log under {spec_folder}")
    return cpu, elapsed, runs


def longest_run(runs):
    """The ngspice run with the most CPU seconds, as (run, seconds)."""
    if not runs:
        raise SystemExit("error: no ngspice run printed its CPU time")
    run = max(runs, key=lambda name: runs[name])
    return run, runs[run]


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_times.py RUN_FOLDER/spec")
    cpu, elapsed, runs = bench_times(Path(sys.argv[1]))

    # print each bench at each corner, then by bench
    bench_cpu = defaultdict(float)
    bench_elapsed = defaultdict(float)
    print(f"{'bench':<16} {'corner':<24} {'CPU minutes':>12} {'elapsed run-minutes':>20}")
    for (bench, corner), seconds in sorted(cpu.items()):
        bench_cpu[bench] += seconds
        bench_elapsed[bench] += elapsed[bench, corner]
        print(f"{bench:<16} {corner:<24} {seconds / 60:12.2f} {elapsed[bench, corner] / 60:20.2f}")
    for bench, seconds in sorted(bench_cpu.items()):
        print(f"{bench:<16} {'all corners':<24} {seconds / 60:12.2f} {bench_elapsed[bench] / 60:20.2f}")
    print(f"{'all benches':<16} {'':<24} {sum(bench_cpu.values()) / 60:12.2f} "
          f"{sum(bench_elapsed.values()) / 60:20.2f}")

    # flag ngspice runs over their own limit
    run, seconds = longest_run(runs)
    print(f"longest ngspice run: {run} with {seconds / 60:.2f} CPU minutes")
    for name, seconds in sorted(runs.items()):
        if seconds > RUN_LIMIT_SECONDS:
            print(f"over {RUN_LIMIT_SECONDS / 60:.0f} CPU minutes: {name} with {seconds / 60:.2f}")


if __name__ == "__main__":
    main()
