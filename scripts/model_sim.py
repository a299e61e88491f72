"""Runs of the real-number model in Icarus"""

import functools
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402
from model_extract import run_pool  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "saichop_model.sv", ROOT / "rtl" / "saichop_decimator.sv", ROOT / "benches" / "model_tb.sv"]
FULL_SCALE = 32768
POLL_SECONDS = 0.5
LARGEST = re.compile(r"^model_tb: largest state stage1 (\S+) V stage2 (\S+) V$", re.M)
SINC3 = re.compile(r"^sinc3 output (-?\d+)$", re.M)
TRACE = re.compile(r"^model_tb: cycle (\d+) y1 (\S+) y2 (\S+) bit (\d) chop (\d)$", re.M)


def compile_model(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return binary


def arguments(binary, stream, count, parameters=None, amplitude=0.0, tone_bin=0, dc=0.0, trace=0):
    words = ["vvp", "-n", str(binary), f"+count={count}", f"+out={stream}", f"+amplitude={amplitude:.9g}",
             f"+bin={tone_bin}", f"+dc={dc:.9g}"]
    if parameters:
        words.append(f"+model_params={parameters}")
    if trace:
        words.append(f"+trace={trace}")
    return words


def parse(text, name):
    """(largest stage 1 state, largest stage 2 state, sinc3 outputs, traced cycles) of one run's output."""
    largest = LARGEST.search(text)
    if not largest:
        raise MeasureError(f"model run {name} printed no largest states")
    outputs = [int(word) for word in SINC3.findall(text)]
    traced = [(int(n), float(a), float(b), int(c), int(d)) for n, a, b, c, d in TRACE.findall(text)]
    return float(largest.group(1)), float(largest.group(2)), outputs, traced


def run_all(jobs, folder, limit=3, failures=None):
    """Run the model once a job, at most limit at a time; jobs maps a name to its vvp arguments.
    Returns the parsed output by name and the runs' CPU seconds. A failed run raises, unless a failures
    dictionary is given, which then takes its message."""
    folder = Path(folder)
    results = {}
    errors = []
    cpu = 0.0

    def start(name, words):
        log = open(folder / f"{name}.log", "w")
        return subprocess.Popen(words, stdout=log, stderr=subprocess.STDOUT, cwd=folder), log

    def finished(name, code, seconds):
        nonlocal cpu
        cpu += seconds
        text = (folder / f"{name}.log").read_text(errors="replace")
        if code != 0 or re.search(r"^FATAL|\bfatal\b", text, re.M | re.I):
            last = text.strip().splitlines()[-1][:200] if text.strip() else f"exit code {code}"
            errors.append(f"{name}: model run failed ({last}); see {folder / (name + '.log')}")
            if failures is not None:
                failures[name] = errors.pop()
            return
        try:
            results[name] = parse(text, name)
        except MeasureError as error:
            if failures is None:
                raise
            failures[name] = str(error)

    run_pool({name: functools.partial(start, name, words) for name, words in jobs.items()}, limit, finished,
             POLL_SECONDS)
    if errors:
        raise MeasureError("; ".join(errors))
    return results, cpu
