"""Resonator pole error from the pole bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, fail, read_columns, resonator_pole, run_folder  # noqa: E402

RING_CYCLES = 8
HOLD_DELAY = 25e-9
# The first two held states are left out of the fit, so a slow start cannot bias the pole.
FIT_START = 2
# both stages take one DAC step of -a*0.6 V in the injected transfer phase
EXPECTED_SIGN = -1
INJECT_LEVEL = 0.75


def held_states(time, clock, reset, dac, state, vdd):
    """State held in each sample phase from the injected step on: the step, then the ringing."""
    release = crossings(time, reset, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"expected one reset release, found {len(release)}")
    inject = crossings(time, dac, INJECT_LEVEL, "rise")
    if len(inject) != 1:
        raise MeasureError(f"expected one injected DAC step, found {len(inject)}")
    if inject[0] < release[0]:
        raise MeasureError("the DAC step comes before reset release")
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises > inject[0]]
    if len(rises) < RING_CYCLES + 1:
        raise MeasureError(f"only {len(rises)} clock rises after the injected step")
    return np.interp(rises[:RING_CYCLES + 1] + HOLD_DELAY, time, state)


def pole_error(values, name):
    """Signed 1 + p in percent and the fit residual, after checking the sign of the injected step."""
    if np.sign(values[0]) != EXPECTED_SIGN:
        raise MeasureError(f"{name}: the injected charge gave {values[0]:+.4f} V, "
                           f"expected the sign {EXPECTED_SIGN:+d}")
    signs = np.sign(values)
    if np.any(signs[1:] == signs[:-1]):
        raise MeasureError(f"{name}: the state does not alternate in sign, so the pole is not near -1")
    pole, residual = resonator_pole(values[FIT_START:])
    return 100 * (1 + pole), residual


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or 1.2)
    time, clock, reset, dac, stage1, stage2, *singles = read_columns(folder / "ring.txt", 10)
    for index, (name, state) in enumerate((("stage1", stage1), ("stage2", stage2))):
        values = held_states(time, clock, reset, dac, state, vdd)
        common = (singles[2 * index] + singles[2 * index + 1]) / 2
        start_cm = held_states(time, clock, reset, dac, common, vdd)[0]
        print(f"pole: {name} held states " + " ".join(f"{v:+.4f}" for v in values), flush=True)
        print(f"pole: {name} output CM at the step {start_cm:.4f} V", flush=True)
        error, residual = pole_error(values, name)
        print(f"{name}_error_pct = {error:.4f}")
        print(f"{name}_fit_residual_pct = {residual:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
