"""CPU time of the ngspice run that calls this script"""

import os
import sys
from pathlib import Path

PROC = Path("/proc")


def stat_fields(text):
    """Fields of a /proc/PID/stat line from the state on, since the command name may hold spaces and brackets."""
    close = text.rfind(")")
    if close < 0 or not text[:close].strip().split(" ", 1)[0].isdigit():
        raise ValueError(f"not a /proc stat line: {text[:80]!r}")
    name = text[text.index("(") + 1:close]
    fields = text[close + 1:].split()
    if len(fields) < 13:
        raise ValueError(f"stat line of {name} has {len(fields)} fields after its name")
    return name, fields


def cpu_seconds(text, ticks):
    """User and system seconds from a stat line (utime and stime are its 14th and 15th fields)."""
    _, fields = stat_fields(text)
    return int(fields[11]) / ticks, int(fields[12]) / ticks


def ngspice_ancestor(pid, proc=PROC):
    """The nearest ancestor named ngspice. ngspice's shell command runs sh, which may or may not exec us."""
    while pid > 1:
        name, fields = stat_fields((proc / str(pid) / "stat").read_text())
        if name == "ngspice":
            return pid
        pid = int(fields[1])
    raise ValueError("no ngspice process above this one")


def main():
    ticks = os.sysconf("SC_CLK_TCK")
    pid = ngspice_ancestor(os.getppid())
    user, system = cpu_seconds((PROC / str(pid) / "stat").read_text(), ticks)
    print(f"ngspice process CPU seconds: {user + system:.2f} (user {user:.2f}, system {system:.2f})", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"error: process_cpu: {error}", file=sys.stderr)
        sys.exit(1)
