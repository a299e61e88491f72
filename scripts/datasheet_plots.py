"""saichop datasheet plots"""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, read_columns  # noqa: E402

SIZE = (6.4, 3.6)
# keep every point of a spectrum, or the tone's three bins are thinned away
plt.rcParams["path.simplify"] = False
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {path}", flush=True)


def stage1_step(source, path, caption):
    """Stage 1's differential output over the three transfers after reset release."""
    time, clock, reset, state = read_columns(source, 4)
    release = time[np.argmax(reset < 0.5 * reset.max())]
    keep = (time > release - 50e-9) & (time < release + 400e-9)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot((time[keep] - release) * 1e9, state[keep], color="tab:blue", label="v(y1p, y1n)")
    axis.plot((time[keep] - release) * 1e9, 0.1 * clock[keep] / clock.max() - 0.85, color="tab:gray",
              label="clk (scaled)")
    axis.set_xlabel("time after reset release (ns)")
    axis.set_ylabel("stage 1 output (V)")
    axis.set_title(caption, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    save(figure, path)


def spectrum(source, path, caption):
    """Output spectrum in dBFS against frequency, up to fs/2."""
    frequency, level = read_columns(source, 2, comments=True)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], level[1:], color="tab:blue", linewidth=0.6)
    axis.axvline(156.25e3, color="tab:red", linestyle="--", linewidth=0.8, label="band edge")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_title(caption, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    save(figure, path)


def sndr_sweep(source, path, caption):
    """SNDR against input amplitude."""
    amplitude, sndr, ideal = read_columns(source, 3, comments=True)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(amplitude, sndr, marker="o", markersize=3, color="tab:blue", label="model")
    axis.plot(amplitude, ideal, marker="x", markersize=3, color="tab:gray", linestyle="--", label="ideal loop")
    axis.legend(loc="upper left", fontsize=8)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(caption, fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser(description="saichop datasheet plots")
    parser.add_argument("--step", type=Path, help="step.txt of a stage1_step run")
    parser.add_argument("--step-caption", default="stage 1 step")
    parser.add_argument("--spectrum", type=Path, help="frequency and dBFS columns of the model's output")
    parser.add_argument("--spectrum-caption", default="model output spectrum")
    parser.add_argument("--sweep", type=Path, help="amplitude, SNDR and ideal SNDR columns of the model sweep")
    parser.add_argument("--sweep-caption", default="model SNDR against amplitude")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args()
    if not (options.step or options.spectrum or options.sweep):
        raise MeasureError("nothing to plot: give --step, --spectrum or --sweep")

    # draw each plot that has its data
    if options.step:
        stage1_step(options.step, options.out / "saichop_stage1_step.png", options.step_caption)
    if options.spectrum:
        spectrum(options.spectrum, options.out / "saichop_spectrum.png", options.spectrum_caption)
    if options.sweep:
        sndr_sweep(options.sweep, options.out / "saichop_sndr_amplitude.png", options.sweep_caption)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        fail(str(error))
