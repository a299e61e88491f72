"""Run a command bench's command and print its CPU time"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import report_cpu  # noqa: E402


def main():
    if len(sys.argv) < 2:
        print("usage: command_cpu.py COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2

    # run the command, then report whatever it took, pass or fail
    try:
        code = subprocess.run(sys.argv[1:]).returncode
    except OSError as error:
        print(f"error: command_cpu: {error}", file=sys.stderr)
        code = 1
    report_cpu()
    return code


if __name__ == "__main__":
    sys.exit(main())
