"""saichop measurements on ngspice output"""

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class MeasureError(Exception):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(folder)


def read_columns(path, columns, comments=False):
    """Read a wrdata file: every line must hold exactly `columns` numbers. With comments, lines that start
    with '#' are skipped, as in a table that numpy wrote."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or (comments and line.startswith("#")):
            continue
        words = line.split()
        if len(words) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    return data.T


def crossings(time, signal, level, edge):
    """Times at which signal crosses level, rising or falling, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = signal > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample_logic(time, clock, signals, vdd, edge="fall"):
    """Logic values of each signal at every clock edge of the given sense (threshold vdd/2)."""
    edges = crossings(time, clock, vdd / 2, edge)
    if len(edges) == 0:
        raise MeasureError(f"the clock has no {edge} edge")
    values = []
    for signal in signals:
        level = np.interp(edges, time, signal)
        undecided = np.abs(level - vdd / 2) < 0.2 * vdd
        if np.any(undecided):
            first = edges[np.argmax(undecided)]
            raise MeasureError(f"a signal is between levels ({np.interp(first, time, signal):.3f} V) "
                               f"at the {edge} edge at {first * 1e9:.2f} ns")
        values.append((level > vdd / 2).astype(int))
    return edges, values


def settling_time(time, signal, start, tolerance, tail=2e-9):
    """Time after start until signal stays within tolerance (relative to the step) of its own final value.

    The final value is the mean over the last `tail` seconds. Returns math.inf when the signal still
    leaves the band within that tail."""
    keep = time >= start
    if keep.sum() < 2:
        raise MeasureError("no samples after the start of the step")
    t, y = time[keep], signal[keep]
    in_tail = t >= t[-1] - tail
    final = float(np.mean(y[in_tail]))
    band = abs(tolerance * (final - y[0]))
    if band == 0:
        raise MeasureError("the signal did not step")
    if np.max(np.abs(y[in_tail] - final)) > band:
        return math.inf
    outside = np.nonzero(np.abs(y - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # interpolate the last exit from the band
    y0, y1 = abs(y[last] - final), abs(y[last + 1] - final)
    t_cross = t[last] + (y0 - band) * (t[last + 1] - t[last]) / (y0 - y1)
    return t_cross - start


def average_power(time, volts, amps, start, stop):
    """Mean of volts * amps between start and stop, by the trapezoid rule on the simulator's points."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s is outside the run "
                           f"({time[0]:.3e} to {time[-1]:.3e} s)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.sum((power[1:] + power[:-1]) * np.diff(grid)) / 2 / (stop - start))


def ktc_noise_vrms2(capacitance, temperature_c):
    """kT/C of one sampling event, V^2."""
    if capacitance <= 0:
        raise MeasureError("kT/C of a capacitance that is not positive")
    return BOLTZMANN * (temperature_c + 273.15) / capacitance


def inband_fraction(osr):
    """Share of white noise spread over 0..fs/2 that falls in the band fs/(2 osr)."""
    if osr < 1:
        raise MeasureError("oversampling ratio below 1")
    return 1.0 / osr


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    return max(values, key=abs)


def resonator_pole(samples):
    """Pole p of y[n+1] = p y[n] + e fitted by least squares to a ringing sequence, with the fit's rms
    residual in percent of the sequence's mean magnitude."""
    y = np.asarray(samples, dtype=float)
    if len(y) < 4:
        raise MeasureError(f"{len(y)} samples are too few to fit a pole")
    scale = np.mean(np.abs(y))
    if scale == 0:
        raise MeasureError("the ringing is all zero")
    design = np.column_stack([y[:-1], np.ones(len(y) - 1)])
    fit, *_ = np.linalg.lstsq(design, y[1:], rcond=None)
    residual = y[1:] - design @ fit
    return float(fit[0]), float(100 * np.sqrt(np.mean(residual ** 2)) / scale)


def edge_margin(time, guard, events, vdd):
    """Least margin between each event and the guard signal's high spans, in seconds.

    For an event while the guard is low, the margin is the time to the nearer guard edge; for an event
    while the guard is high, it is minus the time the guard stays high after it."""
    events = np.asarray(events, dtype=float)
    if len(events) == 0:
        raise MeasureError("no events to time against the guard")
    falls = crossings(time, guard, vdd / 2, "fall")
    rises = crossings(time, guard, vdd / 2, "rise")
    margins = []
    for event in events:
        if np.interp(event, time, guard) > vdd / 2:
            after = falls[falls > event]
            margins.append(-((after[0] if len(after) else time[-1]) - event))
            continue
        before = falls[falls <= event]
        after = rises[rises > event]
        gaps = [event - before[-1]] if len(before) else []
        gaps += [after[0] - event] if len(after) else []
        if gaps:
            margins.append(min(gaps))
    if not margins:
        raise MeasureError("the guard never switches near the events")
    return float(min(margins))


def report_cpu():
    """Print the CPU time of this command and of every child that it waited for, as bench_times reads it."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    children_seconds = children.ru_utime + children.ru_stime
    own_seconds = own.ru_utime + own.ru_stime
    print(f"command CPU seconds: {children_seconds + own_seconds:.2f} (children {children_seconds:.2f}, "
          f"own {own_seconds:.2f})", flush=True)
