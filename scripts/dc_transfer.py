"""saichop DC transfer on transistors"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, average_power, crossings, fail, read_columns, report_cpu,  # noqa: E402
                     run_folder, sample_logic)
import model_agreement  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dc_transfer.sp"
DECIMATOR = ROOT / "rtl" / "saichop_decimator.sv"
REPLAY = ROOT / "benches" / "decimator_replay.sv"
# name: (x, input CM)
# vinn held at 0.6 V and vinp moving alone, as a sense line does, so x = -0.5 and +0.5 sit at the ends of
# the input CM range (0.45 and 0.75 V)
INPUTS = {"minus": (-0.5, 0.45), "zero": (0.0, 0.6), "plus": (0.5, 0.75)}
CM_ENDS = ("minus", "plus")
CYCLES = 128
PERIOD = 100e-9
DELAY = 10e-9
RESET_CYCLES = 32
VREFP, VREFN = 0.9, 0.3
FULL_SCALE = 32768
OUTPUT = 4
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"unable to open|undefined parameter", re.I | re.M)


def stop_time(reset_cycles, skip):
    """End of the run: reset, the skipped and counted cycles, and 40 ns past the last sampling edge."""
    return DELAY + (reset_cycles + 1 + skip + CYCLES + 0.4) * PERIOD


def write_deck(folder, params, stop):
    """Copy the bench deck with the corner header, the cells, the given parameters and the stop time."""
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        name = line[len(".param "):].split("=")[0] if line.startswith(".param ") else None
        line = line.replace("$ROOT", str(ROOT))
        if line.startswith(".include "):
            line = f".include {(DECK.parent / line.split()[1]).resolve()}"
        elif name in params:
            line = f".param {name}={params[name]}"
        elif line.startswith("tran "):
            words = line.split()
            words[2] = f"{stop * 1e9:.0f}n"
            line = " ".join(words)
        body.append(line)
    header = f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(lines[0] + "\n" + header + "\n".join(body) + "\n")


def check_log(folder):
    log = (folder / "run.log").read_text(errors="replace")
    found = SPICE_ERROR.search(log)
    if found:
        raise MeasureError(f"ngspice failed in {folder.name}: {found.group(0).strip()}; see {folder / 'run.log'}")


def capture(folder, vddd, skip=0):
    """Bit and chop at each falling clock edge, counted from the first rise after reset release, or from a
    later rise when skip cycles are left out."""
    time, clk, rst, bit, chop, *currents = read_columns(folder / "waves.txt", 9)
    release = crossings(time, rst, vddd / 2, "fall")
    if len(release) != 1:
        raise MeasureError(f"{folder.name}: expected one reset release, found {len(release)}")
    rises = crossings(time, clk, vddd / 2, "rise")
    rises = rises[rises > release[0]]
    if len(rises) < CYCLES + skip:
        raise MeasureError(f"{folder.name}: only {len(rises)} clock rises after reset release")
    start = rises[skip]
    keep = time >= start
    edges, (bits, chops) = sample_logic(time[keep], clk[keep], [bit[keep], chop[keep]], vddd, "fall")
    if len(bits) < CYCLES:
        raise MeasureError(f"{folder.name}: only {len(bits)} samples after reset release")
    return start, bits[:CYCLES], chops[:CYCLES], (time, currents)


def power_mw(start, waves, vdd, vddd):
    """Mean power of vdd, vddd and both references over the counted cycles."""
    time, (i_vdd, i_vddd, i_vrefp, i_vrefn) = waves
    stop = start + CYCLES * PERIOD
    total = 0.0
    for volts, amps in ((vdd, i_vdd), (vddd, i_vddd), (VREFP, i_vrefp), (VREFN, i_vrefn)):
        # ngspice gives a source's current into its + node, so a source that delivers power reads negative
        mean = average_power(time, np.full_like(time, volts), -amps, start, stop)
        total += abs(mean)
    return total * 1e3


def decimate(folder, bits, chops):
    """Replay the captured stream through the decimator RTL in Icarus; returns its outputs."""
    folder = folder.resolve()
    samples = folder / "samples.txt"
    samples.write_text("".join(f"{b} {c}\n" for b, c in zip(bits, chops)))
    binary = folder / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(DECIMATOR), str(REPLAY)],
                   check=True, cwd=folder)
    done = subprocess.run(["vvp", "-n", str(binary), f"+samples={samples}", f"+count={len(bits)}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "replay.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"{folder.name}: decimator replay failed; see {folder / 'replay.log'}")
    outputs = [int(word) for word in re.findall(r"^sinc3 output (-?\d+)$", done.stdout, re.M)]
    if len(outputs) < OUTPUT:
        raise MeasureError(f"{folder.name}: decimator gave {len(outputs)} outputs, need {OUTPUT}")
    return outputs


def start_ngspice(folder):
    log = open(folder / "run.log", "w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def run_ngspice(folders):
    """Run the deck of each folder in parallel; returns the exit code by name."""
    runs = {name: start_ngspice(folder) for name, folder in folders.items()}
    codes = {}
    for name, (process, log) in runs.items():
        codes[name] = process.wait()
        log.close()
        print(f"dc_transfer: run {name} finished with exit code {codes[name]}", flush=True)
    return codes


def run_cases(cases, reset_cycles=RESET_CYCLES, skip=0):
    """Run the deck once a case, in parallel, and print each sinc3 output; returns the outputs by case."""
    base = run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    stop = stop_time(reset_cycles, skip)

    print(f"dc_transfer: starting {len(cases)} ngspice runs, {reset_cycles} reset cycles", flush=True)
    folders = {}
    for name, (xin, vicm) in cases.items():
        folders[name] = base / f"dc_{name}"
        write_deck(folders[name], {"xin": xin, "vicm": vicm, "resetcycles": reset_cycles}, stop)
    codes = run_ngspice(folders)

    errors = [f"ngspice exit code {code} in {folders[name].name}" for name, code in codes.items() if code != 0]
    if errors:
        raise MeasureError("; ".join(errors))

    values = {}
    for name, (xin, vicm) in cases.items():
        folder = folders[name]
        check_log(folder)
        start, bits, chops, waves = capture(folder, vddd, skip)
        outputs = decimate(folder, bits, chops)
        value = outputs[OUTPUT - 1] / FULL_SCALE
        values[name] = value
        print(f"dc_transfer: x {xin:+.2f} at input CM {vicm:.2f} V, sinc3 output {outputs[OUTPUT - 1]} "
              f"({value:+.4f} FS), ones {int(np.sum(bits))} of {CYCLES}, first chop {chops[0]}", flush=True)
        print(f"sinc3_{name}_fs = {value:.5f}")
        if name == "zero":
            print(f"power_mw = {power_mw(start, waves, vdd, vddd):.4f}")
    return values


def worst_error(cases, values):
    """Largest |output - x| over the cases, in % FS."""
    missing = set(cases) - set(values)
    if missing:
        raise MeasureError(f"no sinc3 output for {', '.join(sorted(missing))}")
    return max(100 * abs(values[name] - xin) for name, (xin, _) in cases.items())


def main():
    parser = argparse.ArgumentParser(description="saichop DC transfer on transistors")
    parser.add_argument("--reset-cycles", type=int, default=RESET_CYCLES,
                        help="cycles with rst asserted before the count starts")
    parser.add_argument("--skip", type=int, default=0,
                        help="cycles after reset release left out of the count (1 starts on the other chop state)")
    options = parser.parse_args()
    model = model_agreement.ModelRuns(INPUTS).start()
    values = run_cases(INPUTS, options.reset_cycles, options.skip)
    print(f"transfer_error_pct_fs = {worst_error(INPUTS, values):.4f}")
    ends = {name: INPUTS[name] for name in CM_ENDS}
    print(f"cm_ends_error_pct_fs = {worst_error(ends, values):.4f}")

    # model against transistors, counted from reset release as the model is
    model_values = model.result()
    for name, value in model_values.items():
        print(f"dc_transfer: model at x {INPUTS[name][0]:+.2f}, sinc3 output {value:+.4f} FS", flush=True)
    print(f"dc_transfer: model extraction and runs took {model.cpu_seconds / 60:.2f} CPU-minutes", flush=True)
    if options.skip == 0:
        print(f"agreement_pct_fs = {model_agreement.agreement_pct_fs(values, model_values):.4f}")
    else:
        print("dc_transfer: no agreement figure, because the model counts from reset release", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, subprocess.CalledProcessError, OSError, KeyError) as error:
        report_cpu()
        fail(str(error))
    report_cpu()
