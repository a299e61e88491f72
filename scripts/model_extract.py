"""Model parameters from short block simulations"""

import functools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_columns  # noqa: E402
from ota_gain import transfer_ends  # noqa: E402
import pole_error  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS = {"staircase": BENCHES / "model_staircase.sp", "pole": BENCHES / "pole.sp", "noise": BENCHES / "noise.sp",
         "comparator": BENCHES / "model_comparator.sp"}
# The noise bench's transient only sets the tie levels, so the model's copy takes steps of up to 5 ns in
# place of 0.2 ns. At typ and 110 C both give 133.30 uVrms, and the transient takes 32 s in place of 62 s.
NOISE_TRAN = ("tran $&tstep $&tstop 0 0.2n", "tran $&tstep $&tstop 0 5n")
POLL_SECONDS = 1
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"unable to open|undefined parameter", re.I | re.M)

OSR = 32
A1 = 0.3
STAIRCASE_STEPS = {1: 0.3 * 0.6, 2: 0.25 * 0.6}
# a step that grows the output by less than this share of its nominal step has met a rail
RAIL_SHARE = 0.5
FLIP_MIN = 0.3
GRID = 0.1e-9
SLOPE_SPAN = 1e-9
# the transfer phase at 10 MHz: half a period less the non-overlap of stage_phases.inc
WINDOW_NS = 50.0 - 1.22

# Pelgrom estimate of the input pairs, from the kit's threshold mismatch parameter
PAIRS = {"offset1_v": ("saichop_ota1", "XMI1", "XMI2"), "offset2_v": ("saichop_ota2", "XMI1", "XMI2"),
         "comparator_offset_v": ("saichop_comparator", "XM1", "XM2")}
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
DELVTO = re.compile(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", re.M)


def corner_header(folder):
    """The corner's header, copied."""
    path = folder / "header.spice"
    path.write_text(Path(os.environ["SIGNOFF_HEADER"]).read_text())
    return path


def write_deck(folder, deck, replace=None):
    """A block deck with the corner header and the cells, its includes made absolute and $ROOT, which signoff
    gives only to its own runs, filled in."""
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(folder)
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    shutil.copyfile(netlist, folder / "cells.spice")
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.startswith(".include "):
            line = f".include {(deck.parent / line.split()[1]).resolve()}"
        body.append(line.replace("$ROOT", str(ROOT)))
    text = "\n".join(body) + "\n"
    if replace:
        if text.count(replace[0]) != 1:
            raise MeasureError(f"{deck.name}: expected one line {replace[0]!r}")
        text = text.replace(*replace)
    (folder / "run.sp").write_text(f"{lines[0]}\n.include {header}\n.include {folder / 'cells.spice'}\n{text}")


def write_decks(base):
    """Folders of the three block runs under base."""
    folders = {name: base / f"extract_{name}" for name in DECKS}
    write_deck(folders["staircase"], DECKS["staircase"])
    write_deck(folders["pole"], DECKS["pole"])
    write_deck(folders["noise"], DECKS["noise"], replace=NOISE_TRAN)
    write_deck(folders["comparator"], DECKS["comparator"])
    return folders


def start_run(folder):
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def run_pool(starters, limit, finished, poll=POLL_SECONDS):
    """Start each run, at most limit at a time, and hand each to finished(name, exit code, CPU seconds) as it
    ends. starters maps a name to a function that starts the run and returns its process and open log."""
    pending = list(starters.items())
    running = {}
    while pending or running:
        while pending and len(running) < limit:
            name, start = pending.pop(0)
            running[name] = start()
        for name, (process, log) in list(running.items()):
            code, seconds = reap(process)
            if code is None:
                continue
            log.close()
            del running[name]
            finished(name, code, seconds)
        if running:
            time.sleep(poll)


def run_decks(folders, limit=3, label="model"):
    """Run the decks, at most limit at a time; fails on a non-zero exit or an error in a log. Returns the
    children's CPU seconds."""
    errors = []
    cpu = 0.0

    def finished(name, code, seconds):
        nonlocal cpu
        cpu += seconds
        print(f"{label}: block run {name} finished with exit code {code} in {seconds:.0f} CPU-seconds", flush=True)
        text = (folders[name] / "run.log").read_text(errors="replace")
        found = SPICE_ERROR.search(text)
        if code != 0 or found:
            detail = found.group(0).strip() if found else f"exit code {code}"
            errors.append(f"{name}: {detail}; see {folders[name] / 'run.log'}")

    run_pool({name: functools.partial(start_run, folder) for name, folder in folders.items()}, limit, finished)
    if errors:
        raise MeasureError("block run failed: " + "; ".join(errors))
    return cpu


def reap(process):
    """(exit code, CPU seconds) of a finished child, or (None, 0) while it runs.

    The child's own resource usage is read, because other children of this process may end meanwhile."""
    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
    if pid == 0:
        return None, 0.0
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


# staircase: gain against swing and the rails

def staircase_levels(time_axis, clock, reset, output, summing, vdd):
    """(output, summing-node error) at the end of every transfer phase after reset release."""
    ends = transfer_ends(time_axis, clock, reset, vdd)
    return np.interp(ends, time_axis, output), np.interp(ends, time_axis, summing)


def gain_table(output, summing, step):
    """(swing, chord gain) points below the rail, sorted by swing, the rail's swing, and whether the
    staircase met the rail.

    The chord gain is the output over the summing-node error, both taken from where the error stands at
    zero output, so the OTA's own offset does not count as a gain loss. The rail is the first level that
    grows by less than RAIL_SHARE of its step, or whose error no longer opposes the output."""
    output = np.asarray(output, dtype=float)
    summing = np.asarray(summing, dtype=float)
    if len(output) < 4:
        raise MeasureError(f"only {len(output)} staircase levels")
    if np.any(np.sign(output[1:]) == np.sign(output[:-1])):
        raise MeasureError("the staircase does not alternate in sign")
    growth = np.diff(np.abs(output), prepend=0.0)
    if growth[0] < RAIL_SHARE * step:
        raise MeasureError(f"the staircase starts at {growth[0]:.4f} V, expected about {step:.4f} V")

    # error at zero output, between the first two levels
    zero = summing[0] + (summing[1] - summing[0]) * (0 - output[0]) / (output[1] - output[0])
    with np.errstate(divide="ignore"):
        gain = -output / (summing - zero)
    railed = np.nonzero((growth < RAIL_SHARE * step) | ~(gain > 1))[0]
    last = int(railed[0]) if len(railed) else len(output)
    if last < 2:
        raise MeasureError(f"fewer than two levels below the rail, which comes at {output[last]:+.3f} V")
    rail = float(np.max(np.abs(output[:last + 1 if len(railed) else last])))
    # keep the rail level itself where it still has gain, so the table falls towards the rail
    beyond = len(railed) and gain[last] > 1 and abs(output[last]) > np.abs(output[:last]).max() + 1e-6
    kept = last + 1 if beyond else last
    return [(float(abs(output[i])), float(gain[i])) for i in range(kept)], rail, bool(len(railed))


def flips(time_axis, clock, reset, output, vdd):
    """(start, end, start level, end level) of every transfer phase after reset release."""
    release = crossings(time_axis, reset, vdd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"expected one reset release, found {len(release)}")
    falls = crossings(time_axis, clock, vdd / 2, "fall")
    rises = crossings(time_axis, clock, vdd / 2, "rise")
    phases = []
    for fall in falls[falls > release[0]]:
        later = rises[rises > fall]
        if not len(later):
            break
        start, end = fall, later[0] - 1e-9
        phases.append((start, end, float(np.interp(start, time_axis, output)),
                       float(np.interp(end, time_axis, output))))
    if len(phases) < 3:
        raise MeasureError(f"only {len(phases)} transfer phases after reset release")
    return phases


def settling(time_axis, output, phase):
    """(time constant, largest slope) of one flip, from its last 10% to 1% and its 1 ns slope."""
    start, end, _, final = phase
    grid = np.arange(start, end, GRID)
    trace = np.interp(grid, time_axis, output)
    initial = trace[0]
    step = final - initial
    error = np.abs(trace - final) / abs(step)
    outside_10 = np.nonzero(error > 0.1)[0]
    outside_1 = np.nonzero(error > 0.01)[0]
    if not len(outside_10) or not len(outside_1) or outside_1[-1] + 1 >= len(grid):
        raise MeasureError(f"the flip at {start * 1e9:.1f} ns does not settle to 1% within the phase")
    tau = (grid[outside_1[-1] + 1] - grid[outside_10[-1] + 1]) / math.log(10)
    span = int(round(SLOPE_SPAN / GRID))
    slope = np.abs(trace[span:] - trace[:-span]) / SLOPE_SPAN
    return tau, float(slope.max())


def stage_settling(time_axis, clock, reset, output, vdd, rail):
    """Median time constant and largest slope in ns and V/ns over the flips of at least FLIP_MIN below
    the rail."""
    taus, slopes = [], []
    for phase in flips(time_axis, clock, reset, output, vdd):
        _, _, initial, final = phase
        if abs(final - initial) < FLIP_MIN or max(abs(initial), abs(final)) >= rail:
            continue
        tau, slope = settling(time_axis, output, phase)
        taus.append(tau)
        slopes.append(slope)
    if not taus:
        raise MeasureError(f"no flip of at least {FLIP_MIN} V below the rail")
    return float(np.median(taus)) * 1e9, float(np.max(slopes)) * 1e-9


def staircase_parameters(folder, vdd):
    time_axis, clock, reset, y1, sum1, y2, sum2 = read_columns(folder / "staircase.txt", 7)
    parameters, tables = {}, {}
    for stage, output, summing in ((1, y1, sum1), (2, y2, sum2)):
        levels, errors = staircase_levels(time_axis, clock, reset, output, summing, vdd)
        table, rail, reached = gain_table(levels, errors, STAIRCASE_STEPS[stage])
        tables[stage] = table
        parameters[f"clip{stage}"] = rail
        tau, slew = stage_settling(time_axis, clock, reset, output, vdd, rail)
        parameters[f"tau{stage}_ns"] = tau
        parameters[f"slew{stage}_v_per_ns"] = slew
        print(f"model: stage {stage} gain " + ", ".join(f"{20 * math.log10(g):.1f} dB at {s:.3f} V" for s, g in table),
              flush=True)
        print(f"model: stage {stage} {'rail at' if reached else 'no rail up to'} {rail:.3f} V, time constant "
              f"{tau:.2f} ns, slew {slew:.3f} V/ns", flush=True)
    return parameters, tables


# pole bench: pole errors, the swing that they are taken at, and the injected sign

def pole_parameters(folder, vdd):
    time_axis, clock, reset, dac, stage1, stage2, *_ = read_columns(folder / "ring.txt", 10)
    parameters = {}
    for stage, state in ((1, stage1), (2, stage2)):
        values = pole_error.held_states(time_axis, clock, reset, dac, state, vdd)
        error, residual = pole_error.pole_error(values, f"stage{stage}")
        parameters[f"pole_error{stage}"] = error / 100
        parameters[f"ring{stage}"] = float(np.mean(np.abs(values[pole_error.FIT_START:])))
        print(f"model: stage {stage} pole error {error:.4f}% (fit residual {residual:.4f}%), injected "
              f"{values[0]:+.4f} V, ringing at {parameters[f'ring{stage}']:.4f} V", flush=True)
    return parameters


# noise bench: in-band noise split between the stages

NOISE_FIGURE = re.compile(r"^(\w+_uvrms) = ([0-9.eE+-]+)$", re.M)


def noise_figures(text):
    figures = {name: float(value) for name, value in NOISE_FIGURE.findall(text)}
    needed = ("ktc_uvrms", "ota1_uvrms", "ota2_uvrms", "stage2_ktc_uvrms", "inband_uvrms")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasureError(f"the noise sum printed no {', '.join(missing)}")
    return figures


def noise_parameters(folder):
    """Per-sample noise at each stage's input, from the noise bench's in-band figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "noise_sum.py")], capture_output=True,
                          text=True, env=environment, cwd=folder)
    (folder / "noise_sum.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the noise sum failed; see {folder / 'noise_sum.log'}")
    figures = noise_figures(done.stdout)
    return noise_from_figures(figures), figures


def first_order_share(osr):
    return 2 / osr - 2 / math.pi * math.sin(math.pi / osr)


def noise_from_figures(figures):
    """Per-sample rms at the stage 1 input and at the stage 2 input, in volts differential.

    Stage 1's part is white at the input, so a sample carries OSR times its in-band power. Stage 2's part
    was referred to the input through a1/|1+z^-1|, which is undone here."""
    stage1 = (figures["ktc_uvrms"] ** 2 + figures["ota1_uvrms"] ** 2) * 1e-12
    stage2 = (figures["ota2_uvrms"] ** 2 + figures["stage2_ktc_uvrms"] ** 2) * 1e-12
    return {"noise1_vrms": math.sqrt(stage1 * OSR),
            "noise2_vrms": math.sqrt(stage2 * A1 ** 2 / first_order_share(OSR))}


# comparator: trip points on a slow ramp

def trip_points(time_axis, strobe, difference, decision, vdd):
    """(trip going up, trip going down) in volts: the input midway between the strobes on either side of
    the first change of decision on each half of the ramp."""
    rises = crossings(time_axis, strobe, vdd / 2, "rise")
    falls = crossings(time_axis, strobe, vdd / 2, "fall")
    falls = np.array([next((f for f in falls if f > rise), np.nan) for rise in rises])
    keep = np.isfinite(falls)
    if keep.sum() < 8:
        raise MeasureError(f"only {keep.sum()} strobes")
    inputs = np.interp(rises[keep], time_axis, difference)
    decided = np.interp(falls[keep], time_axis, decision) > vdd / 2
    top = int(np.argmax(inputs))
    trips = []
    for half, wanted, label in ((slice(0, top + 1), True, "rising"), (slice(top, None), False, "falling")):
        values, states = inputs[half], decided[half]
        if states[0] == wanted or states[-1] != wanted:
            raise MeasureError(f"the decision does not change once on the {label} ramp")
        first = int(np.argmax(states == wanted))
        trips.append(float((values[first - 1] + values[first]) / 2))
    return trips[0], trips[1]


def comparator_parameters(folder, vdd):
    """Systematic trip point and hysteresis, in volts at the comparator input (y2 of the model)."""
    time_axis, strobe, difference, decision = read_columns(folder / "trips.txt", 4)
    up, down = trip_points(time_axis, strobe, difference, decision, vdd)
    print(f"model: comparator trips at {up * 1e3:+.3f} mV going up and {down * 1e3:+.3f} mV going down", flush=True)
    return (up + down) / 2, up - down


# offsets

def pair_area_um2(netlist, cell, first, second):
    """Gate area of each device of a pair, which must match."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    areas = []
    for name in (first, second):
        device = re.search(rf"^{name}\s.*$", match.group(0), re.M | re.I)
        if not device:
            raise MeasureError(f"{cell}: no device {name}")
        sizes = dict(re.findall(r"\b(w|l|m)=([0-9.eE+-]+[um]?)", device.group(0), re.I))
        if "w" not in sizes or "l" not in sizes:
            raise MeasureError(f"{cell}.{name}: no w and l")
        areas.append(spice_value(sizes["w"]) * spice_value(sizes["l"]) * float(sizes.get("m", 1)) * 1e12)
    if abs(areas[0] - areas[1]) > 1e-6 * areas[0]:
        raise MeasureError(f"{cell}: {first} and {second} differ in area")
    return areas[0]


def spice_value(text):
    scale = {"u": 1e-6, "m": 1e-3, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def delvto_mm(pdk_root):
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / MISMATCH_LIB
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    found = DELVTO.search(path.read_text())
    if not found:
        raise MeasureError(f"{path}: no NMOS threshold mismatch parameter")
    return float(found.group(1))


def pelgrom_offsets(netlist_text, coefficient):
    """3 sigma input offset of each pair in volts: both devices' threshold mismatch, coefficient in V um."""
    offsets = {}
    for key, (cell, first, second) in PAIRS.items():
        area = pair_area_um2(netlist_text, cell, first, second)
        offsets[key] = 3 * math.sqrt(2) * coefficient / math.sqrt(area)
        print(f"model: {cell} pair {area:.1f} um2, 3 sigma offset {offsets[key] * 1e3:.2f} mV (Pelgrom, threshold "
              f"mismatch of the pair alone)", flush=True)
    return offsets


# parameter file

KEYS = ("pole_error1", "pole_error2", "ring1", "ring2", "clip1", "clip2", "tau1_ns", "tau2_ns",
        "slew1_v_per_ns", "slew2_v_per_ns", "window_ns", "noise1_vrms", "noise2_vrms", "offset1_v",
        "offset2_v", "comparator_offset_v", "comparator_hysteresis_v", "seed")


def write_parameters(path, parameters, tables, command):
    missing = [key for key in KEYS if key not in parameters]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    lines = [f"# saichop model parameters, written by {command}"]
    lines += [f"{key} {parameters[key]:.9g}" for key in KEYS]
    for stage in (1, 2):
        lines += [f"gain{stage} {swing:.6f} {gain:.6g}" for swing, gain in tables[stage]]
    Path(path).write_text("\n".join(lines) + "\n")


def extract(base, vdd, seed, label="model"):
    """Run the block decks under base and write base/model_params.txt; returns its path and the CPU seconds."""
    folders = write_decks(base)
    print(f"{label}: {len(folders)} block runs, at most three at a time", flush=True)
    cpu = run_decks(folders, 3, label)
    return finish(base, folders, vdd, seed), cpu


def finish(base, folders, vdd, seed):
    parameters, tables = staircase_parameters(folders["staircase"], vdd)
    parameters.update(pole_parameters(folders["pole"], vdd))
    noise, figures = noise_parameters(folders["noise"])
    parameters.update(noise)
    print(f"model: noise at {os.environ['SIGNOFF_TEMP']} C, in band {figures['inband_uvrms']:.2f} uVrms, per sample "
          f"{noise['noise1_vrms'] * 1e6:.1f} uVrms at stage 1 and {noise['noise2_vrms'] * 1e6:.1f} uVrms at stage 2",
          flush=True)
    parameters["inband_uvrms"] = figures["inband_uvrms"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    parameters.update(pelgrom_offsets(netlist, delvto_mm(os.environ.get("PDK_ROOT", "/opt/pdk"))))
    # The model adds its comparator offset to y2, so a trip point above zero enters with a minus sign.
    trip, hysteresis = comparator_parameters(folders["comparator"], vdd)
    parameters["comparator_offset_v"] -= trip
    parameters["comparator_hysteresis_v"] = hysteresis
    parameters["window_ns"] = WINDOW_NS
    parameters["seed"] = seed
    path = base / "model_params.txt"
    write_parameters(path, parameters, tables, "scripts/model_extract.py")
    return path, parameters
