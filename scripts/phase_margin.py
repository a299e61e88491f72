#!/usr/bin/env python3
"""Phase margin of the loops bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_columns  # noqa: E402

LOOPS = ("ota1_diff", "ota1_cm", "ota2_diff", "ota2_cm")


class LoopError(Exception):
    pass


def read_loop(path):
    """Return frequency and complex loop gain from a wrdata file (frequency, real, imaginary)."""
    try:
        frequency, real, imaginary = read_columns(path, 3)
    except MeasureError as error:
        raise LoopError(str(error)) from None
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency must be positive and rising")
    return frequency, real + 1j * imaginary


def phase_margin(frequency, loop):
    """Return (margin in degrees, unity-gain frequency, low-frequency gain in dB) at the first crossing."""
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise LoopError("loop gain is zero at some frequency")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # Negative feedback gives a loop gain near +1 x |T| at low frequency; anything else is a sign error.
    phase -= 360.0 * np.round(phase[0] / 360.0)
    if abs(phase[0]) > 90.0:
        raise LoopError(f"low-frequency phase {phase[0]:.1f} deg: not a negative-feedback loop")
    if magnitude[0] <= 1.0:
        raise LoopError(f"loop gain {magnitude[0]:.3g} is below unity at the lowest frequency")
    below = np.nonzero(magnitude < 1.0)[0]
    if below.size == 0:
        raise LoopError("loop gain never crosses unity")
    upper = below[0]
    lower = upper - 1

    # interpolate in log frequency and log magnitude
    log_f = np.log10(frequency[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    weight = log_m[0] / (log_m[0] - log_m[1])
    unity = 10.0 ** (log_f[0] + weight * (log_f[1] - log_f[0]))
    crossing_phase = phase[lower] + weight * (phase[upper] - phase[lower])
    return 180.0 + crossing_phase, unity, 20.0 * np.log10(magnitude[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("phase_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    failures = 0
    for name in LOOPS:
        path = os.path.join(folder, f"loop_{name}.txt")
        print(f"reading {path}", file=sys.stderr)
        try:
            margin, unity, low_gain = phase_margin(*read_loop(path))
        except LoopError as error:
            print(f"phase_margin: {name}: {error}", file=sys.stderr)
            failures += 1
            continue
        print(f"{name}_pm_deg = {margin:.2f}")
        print(f"{name}_unity_mhz = {unity / 1e6:.3f}")
        print(f"{name}_low_gain_db = {low_gain:.2f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
