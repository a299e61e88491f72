"""Resonator pole error from the pole bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, fail, read_columns, resonator_pole, run_folder  # noqa: E402

RING_CYCLES = 12
HOLD_DELAY = 25e-9
# both stages start from reset and take one DAC step of -a*0.6 V in their first transfer
EXPECTED_SIGN = -1


def held_states(time, clock, reset, state, vdd):
    """State held in each sample phase after reset release: the injected step, then the ringing."""
    release = crossings(time, reset, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"expected one reset release, found {len(release)}")
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises > release[0]]
    if len(rises) < RING_CYCLES + 2:
        raise MeasureError(f"only {len(rises)} clock rises after reset release")
    return np.interp(rises[1:RING_CYCLES + 2] + HOLD_DELAY, time, state)


def pole_error(values, name):
    """Signed 1 + p in percent, after checking the sign of the injected step."""
    if np.sign(values[0]) != EXPECTED_SIGN:
        raise MeasureError(f"{name}: the injected charge gave {values[0]:+.4f} V, "
                           f"expected the sign {EXPECTED_SIGN:+d}")
    signs = np.sign(values)
    if np.any(signs[1:] == signs[:-1]):
        raise MeasureError(f"{name}: the state does not alternate in sign, so the pole is not near -1")
    return 100 * (1 + resonator_pole(values))


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or 1.2)
    time, clock, reset, stage1, stage2 = read_columns(folder / "ring.txt", 5)
    for name, state in (("stage1", stage1), ("stage2", stage2)):
        values = held_states(time, clock, reset, state, vdd)
        print(f"pole: {name} held states " + " ".join(f"{v:+.4f}" for v in values), flush=True)
        print(f"{name}_error_pct = {pole_error(values, name):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
