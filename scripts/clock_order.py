"""Phase order of the clock generator from the clock_order bench"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, edge_margin, fail, read_columns, run_folder  # noqa: E402


def strobe_margin(time, strobe, sd, vdd, period):
    """Least time from a strobe rise to the next rise of Sd."""
    strobes = crossings(time, strobe, vdd / 2, "rise")
    plates = crossings(time, sd, vdd / 2, "rise")
    if len(strobes) == 0 or len(plates) == 0:
        raise MeasureError("the strobe or Sd never rises")
    plates = plates[plates > strobes[0]]
    if len(plates) == 0:
        raise MeasureError("Sd never rises after the first strobe")
    before = strobes[np.searchsorted(strobes, plates, side="right") - 1]
    gaps = plates - before
    if np.any(gaps > period / 2):
        raise MeasureError("an Sd rise has no strobe in the half period before it")
    return float(np.min(gaps))


def margins(time, waves, vdd, period=100e-9):
    s, t, sd, td, ich, icx, chop_state, strobe = waves
    both_rises = lambda signal: crossings(time, signal, vdd / 2, "rise")  # noqa: E731
    chop_edges = np.sort(np.concatenate([crossings(time, chop_state, vdd / 2, edge) for edge in ("rise", "fall")]))
    if len(chop_edges) < 2:
        raise MeasureError("the chop state does not toggle")
    inputs_on = np.maximum(ich, icx)
    return {
        "st_nonoverlap_ns": min(edge_margin(time, t, both_rises(s), vdd), edge_margin(time, s, both_rises(t), vdd)),
        "sdtd_gap_ns": min(edge_margin(time, td, both_rises(sd), vdd), edge_margin(time, sd, both_rises(td), vdd)),
        "chop_margin_ns": edge_margin(time, inputs_on, chop_edges, vdd),
        "strobe_margin_ns": strobe_margin(time, strobe, sd, vdd, period),
    }


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ.get("SIGNOFF_VDD") or 1.2)
    time, *waves = read_columns(folder / "phases.txt", 9)
    for name, value in margins(time, waves, vdd).items():
        print(f"{name} = {value * 1e9:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        fail(str(error))
