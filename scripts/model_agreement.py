"""Fourth sinc3 output of the model, 128 cycles after the release, beside the transistor runs"""

import os
import sys
import threading
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, run_folder  # noqa: E402
import model_extract  # noqa: E402
import model_sim  # noqa: E402

CYCLES = 128
OUTPUT = 4


class ModelRuns:
    """The model's own extraction and DC runs in a thread, so they run while the transistor runs do.
    The block runs go one after another, which keeps a single simulator beside the modulator runs."""

    def __init__(self, cases):
        self.cases = cases
        self.values = None
        self.error = None
        self.cpu_seconds = 0.0
        self.thread = threading.Thread(target=self.run, daemon=True)

    def start(self):
        self.thread.start()
        return self

    def run(self):
        try:
            base = run_folder() / "model"
            vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
            seed = int(os.environ.get("SIGNOFF_SEED") or 1)
            folders = model_extract.write_decks(base)
            print(f"dc_transfer: model extraction, {len(folders)} block runs one after another", flush=True)
            self.cpu_seconds += model_extract.run_decks(folders, 1, "dc_transfer")
            parameters, _ = model_extract.finish(base, folders, vdd, seed)
            binary = model_sim.compile_model(base)
            jobs = {name: model_sim.arguments(binary, base / f"dc_{name}.txt", CYCLES, parameters, dc=xin)
                    for name, (xin, _) in self.cases.items()}
            results, cpu = model_sim.run_all(jobs, base, limit=1)
            self.cpu_seconds += cpu
            self.values = {}
            for name, (_, _, outputs, _) in results.items():
                if len(outputs) < OUTPUT:
                    raise MeasureError(f"the model gave {len(outputs)} sinc3 outputs at {name}, need {OUTPUT}")
                self.values[name] = outputs[OUTPUT - 1] / model_sim.FULL_SCALE
        except (MeasureError, OSError, KeyError, ValueError) as error:
            self.error = error

    def result(self):
        self.thread.join()
        if self.error is not None:
            raise MeasureError(f"model: {self.error}")
        return self.values


def agreement_pct_fs(transistor, model):
    """Worst |model - transistor| over the cases, in % FS."""
    missing = sorted(set(transistor) ^ set(model))
    if missing:
        raise MeasureError(f"no pair of outputs for {', '.join(missing)}")
    return max(100 * abs(model[name] - transistor[name]) for name in transistor)
