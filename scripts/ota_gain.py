"""OTA1 incremental DC gain from the ota1_gain staircase"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, fail, read_columns, run_folder  # noqa: E402

# the end of each transfer phase, just ahead of the clock's rise
SETTLED_LEAD = 1e-9
RANGES = {"min_db": 0.3, "min_0p5_db": 0.5}


def settled_points(time, clock, reset, output, summing, vdd):
    """(output, summing-node error) at the end of every transfer phase after reset release."""
    release = crossings(time, reset, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"expected one reset release, found {len(release)}")
    rises = crossings(time, clock, vdd / 2, "rise")
    ends = rises[rises > release[0] + 50e-9] - SETTLED_LEAD
    if len(ends) < 4:
        raise MeasureError(f"only {len(ends)} transfer phases after reset release")
    return np.interp(ends, time, output), np.interp(ends, time, summing)


def incremental_gains(output, summing):
    """Gain -d(output)/d(summing) between neighbours in output, with the mid output of each pair."""
    order = np.argsort(output)
    y, v = output[order], summing[order]
    dy, dv = np.diff(y), np.diff(v)
    if np.any(dy <= 0):
        raise MeasureError("two transfer phases ended at the same output")
    if np.any(dv >= 0):
        worst = np.argmax(dv >= 0)
        raise MeasureError(f"the summing-node error does not fall as the output rises near {y[worst]:+.3f} V")
    return (y[1:] + y[:-1]) / 2, -dy / dv, y[:-1], y[1:]


def lowest_gain_db(output, summing, span):
    """Lowest incremental gain among the steps that reach into +-span, in dB."""
    _, gains, low, high = incremental_gains(output, summing)
    inside = (low < span) & (high > -span)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two steps reach into +-{span} V")
    if output.min() > -0.8 * span or output.max() < 0.8 * span:
        raise MeasureError(f"the staircase ({output.min():+.3f} to {output.max():+.3f} V) does not reach +-{span} V")
    return 20 * math.log10(gains[inside].min())


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or 1.2)
    time, clock, reset, output, summing = read_columns(folder / "staircase.txt", 5)
    output, summing = settled_points(time, clock, reset, output, summing, vdd)
    for y, v in zip(output, summing):
        print(f"ota1_gain: output {y:+.4f} V, summing-node error {v * 1e6:+.1f} uV", flush=True)
    for name, span in RANGES.items():
        print(f"{name} = {lowest_gain_db(output, summing, span):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
