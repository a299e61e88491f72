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
RANGES = {"min_db": 0.3}
# output edges at which the saturation margin is read, and how far the nearest settled output may be
EDGES = (-0.3, 0.3)
EDGE_TOLERANCE = 0.05


def transfer_ends(time, clock, reset, vdd):
    """Times just ahead of the end of every transfer phase after reset release."""
    release = crossings(time, reset, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"expected one reset release, found {len(release)}")
    # the first rise ends the transfer phase that reset release cut short
    rises = crossings(time, clock, vdd / 2, "rise")
    ends = rises[rises > release[0]][1:] - SETTLED_LEAD
    if len(ends) < 4:
        raise MeasureError(f"only {len(ends)} transfer phases after reset release")
    return ends


def read_margins(path):
    """(device names, time, margins by device) from a wrdata file with a header of vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()[1:]
    if not names:
        raise MeasureError(f"{path}: no device columns")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: expected {len(names) + 1} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    data = np.array(rows).T
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return [name.removeprefix("margin_") for name in names], data[0], data[1:]


def saturation_margin(ends, output, names, time, margins):
    """(margin in V, device, edge) of the worst signal-path device at the settled outputs nearest +-0.3 V."""
    worst = None
    for edge in EDGES:
        nearest = int(np.argmin(np.abs(output - edge)))
        if abs(output[nearest] - edge) > EDGE_TOLERANCE:
            raise MeasureError(f"no settled output within {EDGE_TOLERANCE} V of {edge:+.1f} V "
                               f"(nearest {output[nearest]:+.3f} V)")
        values = [float(np.interp(ends[nearest], time, margin)) for margin in margins]
        device = int(np.argmin(values))
        if worst is None or values[device] < worst[0]:
            worst = (values[device], names[device], output[nearest])
    return worst


def incremental_steps(output, summing):
    """(low output, high output, summing-node change) of each step between neighbours in output."""
    order = np.argsort(output)
    y, v = output[order], summing[order]
    if np.any(np.diff(y) <= 0):
        raise MeasureError("two transfer phases ended at the same output")
    return y[:-1], y[1:], np.diff(v)


def lowest_gain_db(output, summing, span):
    """Lowest incremental gain -d(output)/d(summing) among the steps that reach into +-span, in dB.

    Steps wholly outside the span are not judged, so an output that saturates beyond it does not stop the
    measurement."""
    low, high, change = incremental_steps(output, summing)
    inside = (low < span) & (high > -span)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two steps reach into +-{span} V")
    if output.min() > -0.8 * span or output.max() < 0.8 * span:
        raise MeasureError(f"the staircase ({output.min():+.3f} to {output.max():+.3f} V) does not reach +-{span} V")
    if np.any(change[inside] >= 0):
        worst = low[inside][np.argmax(change[inside] >= 0)]
        raise MeasureError(f"the summing-node error does not fall as the output rises near {worst:+.3f} V")
    return 20 * math.log10(((high - low)[inside] / -change[inside]).min())


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or 1.2)
    time, clock, reset, output, summing = read_columns(folder / "staircase.txt", 5)
    ends = transfer_ends(time, clock, reset, vdd)
    output, summing = np.interp(ends, time, output), np.interp(ends, time, summing)
    for y, v in zip(output, summing):
        print(f"ota1_gain: output {y:+.4f} V, summing-node error {v * 1e6:+.1f} uV", flush=True)

    # saturation margin at the edges, printed even when the staircase is broken
    names, margin_time, margins = read_margins(folder / "margins.txt")
    margin, device, edge = saturation_margin(ends, output, names, margin_time, margins)
    print(f"ota1_gain: least Vds - Vdsat {margin * 1e3:+.1f} mV in {device} at output {edge:+.3f} V", flush=True)
    print(f"sat_margin_mv = {margin * 1e3:.1f}", flush=True)

    for name, span in RANGES.items():
        print(f"{name} = {lowest_gain_db(output, summing, span):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
