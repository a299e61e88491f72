"""saichop DC transfer at the ends of the input CM range"""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dc_transfer import run_cases  # noqa: E402
from measure import MeasureError, fail  # noqa: E402

# vinn held at 0.6 V, vinp at 0.9 V (x = +0.5) and at 0.3 V (x = -0.5)
CASES = {"plus": (0.5, 0.75), "minus": (-0.5, 0.45)}


def main():
    worst = run_cases(CASES, power=False, label="input_cm")
    print(f"transfer_error_pct_fs = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, OSError, KeyError) as error:
        fail(str(error))
