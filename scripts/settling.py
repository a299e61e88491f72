"""Stage 1 settling from the stage1_step bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, fail, read_columns, run_folder, settling_time  # noqa: E402

TARGET_STEP = 0.4
TOLERANCE = 1e-3
TAIL = 2e-9


def transfer_steps(time, clock, reset, state, vdd):
    """(step, settling time) of each transfer phase after reset release, timed from the clock's fall."""
    release = crossings(time, reset, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"expected one reset release, found {len(release)}")
    falls = crossings(time, clock, vdd / 2, "fall")
    rises = crossings(time, clock, vdd / 2, "rise")
    steps = []
    for fall in falls[falls > release[0]]:
        later = rises[rises > fall]
        if len(later) == 0:
            break
        window = (time >= fall) & (time <= later[0])
        step = np.interp(later[0], time, state) - np.interp(fall, time, state)
        settle = settling_time(time[window], state[window], fall, TOLERANCE, TAIL)
        steps.append((float(step), settle))
    if not steps:
        raise MeasureError("no complete transfer phase after reset release")
    return steps


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or 1.2)
    time, clock, reset, state = read_columns(folder / "step.txt", 4)
    steps = transfer_steps(time, clock, reset, state, vdd)
    for step, settle in steps:
        print(f"stage1_step: step {step:+.4f} V settles in {settle * 1e9:.2f} ns", flush=True)
    nearest = min(steps, key=lambda item: abs(abs(item[0]) - TARGET_STEP))
    if abs(abs(nearest[0]) - TARGET_STEP) > 0.05:
        raise MeasureError(f"no step near {TARGET_STEP} V (nearest {nearest[0]:+.3f} V)")
    largest = max(steps, key=lambda item: abs(item[0]))
    print(f"step_v = {nearest[0]:.4f}")
    print(f"settle_ns = {nearest[1] * 1e9:.3f}")
    print(f"flip_v = {largest[0]:.4f}")
    print(f"flip_settle_ns = {largest[1] * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
