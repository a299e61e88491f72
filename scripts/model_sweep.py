"""SNDR of the model against input amplitude and tone frequency"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail  # noqa: E402
import model_sim  # noqa: E402
import spectrum  # noqa: E402

COUNT = 2 ** 16
AMPLITUDES_DBFS = list(range(-60, 1, 6))
TONE_DBFS = -6.0
TONES = (1e3, 5e3, 15e3, 30e3, 50e3, 75e3, 100e3, 125e3, 150e3)
SPECTRUM_TONE = 15e3


def sweep_jobs(binary, folder, parameters):
    jobs = {}
    for level in AMPLITUDES_DBFS:
        tone_bin = spectrum.coherent_bin(SPECTRUM_TONE, COUNT)
        jobs[f"amplitude_{level}"] = (level, SPECTRUM_TONE, tone_bin)
    for frequency in TONES:
        tone_bin = spectrum.coherent_bin(frequency, COUNT)
        jobs[f"tone_{frequency / 1e3:g}k"] = (TONE_DBFS, frequency, tone_bin)
    words = {name: model_sim.arguments(binary, folder / f"{name}.txt", COUNT, parameters, 10 ** (level / 20), tone_bin)
             for name, (level, _, tone_bin) in jobs.items()}
    return jobs, words


def figure(folder, name, tone_bin):
    """SNDR of one run, or the reason that it has none."""
    try:
        return f"{spectrum.sndr_db(spectrum.read_stream(folder / f'{name}.txt', COUNT), tone_bin):.2f}", ""
    except MeasureError as error:
        return "", str(error)


def main():
    parser = argparse.ArgumentParser(description="SNDR of the model against amplitude and frequency")
    parser.add_argument("parameters", help="parameter file written by the model bench")
    parser.add_argument("--folder", default="build/model_sweep", help="folder for the runs and the data files")
    parser.add_argument("--record", default="doc/model_sweep.csv", help="table of results")
    parser.add_argument("--command", default="make model-sweep", help="command named in the table")
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    parameters = Path(options.parameters).resolve()
    if not parameters.is_file():
        raise MeasureError(f"{parameters}: missing; run the model bench first")

    # run every point, an ideal loop beside the extracted one
    binary = model_sim.compile_model(folder)
    jobs, words = sweep_jobs(binary, folder, parameters)
    (folder / "ideal").mkdir(exist_ok=True)
    _, ideal_words = sweep_jobs(binary, folder / "ideal", None)
    print(f"model_sweep: {len(words)} points with {parameters}, and the ideal loop", flush=True)
    errors = {}
    model_sim.run_all(words, folder, failures=errors)
    ideal_errors = {}
    model_sim.run_all(ideal_words, folder / "ideal", failures=ideal_errors)
    errors.update({f"ideal/{name}": text for name, text in ideal_errors.items()})

    # record every point, failures too
    rows = ["sweep,level_dbfs,frequency_hz,sndr_db,ideal_sndr_db,failure"]
    for name, (level, frequency, tone_bin) in jobs.items():
        sndr, failure = figure(folder, name, tone_bin) if name not in errors else ("", errors[name])
        ideal, ideal_failure = figure(folder / "ideal", name, tone_bin) if f"ideal/{name}" not in errors \
            else ("", errors[f"ideal/{name}"])
        kind = "amplitude" if name.startswith("amplitude") else "frequency"
        reason = "; ".join(text for text in (failure, ideal_failure and f"ideal: {ideal_failure}") if text)
        rows.append(f"{kind},{level:g},{frequency:g},{sndr},{ideal},{reason.replace(',', ';')}")
        print(f"model_sweep: {kind} {level:g} dBFS {frequency / 1e3:g} kHz: SNDR {sndr or 'none'} dB, ideal "
              f"{ideal or 'none'} dB {reason}", flush=True)
    header = (f"# SNDR of the real-number model, {COUNT} samples, Hann window, written by {options.command} "
              f"(scripts/model_sweep.py) with the parameters of {parameters.name} from the model bench")
    Path(options.record).write_text(header + "\n" + "\n".join(rows) + "\n")

    # plain data for a plot: the -6 dBFS spectrum and SNDR against amplitude
    name = f"amplitude_{int(TONE_DBFS)}"
    record = spectrum.read_stream(folder / f"{name}.txt", COUNT)
    power = spectrum.power_spectrum(record)
    frequencies = np.arange(len(power)) * spectrum.SAMPLE_RATE / COUNT
    np.savetxt(folder / "spectrum_m6dbfs.txt", np.column_stack([frequencies, 10 * np.log10(power + 1e-30)]),
               fmt="%.6g",
               header=f"frequency_hz power_dbfs, -6 dBFS at {SPECTRUM_TONE:g} Hz, written by {options.command}")
    lines = [line.split(",") for line in rows[1:] if line.startswith("amplitude")]
    with open(folder / "sndr_vs_amplitude.txt", "w") as out:
        out.write(f"# level_dbfs sndr_db ideal_sndr_db (nan where a run failed), written by {options.command}\n")
        for words_row in lines:
            out.write(f"{words_row[1]} {words_row[3] or 'nan'} {words_row[4] or 'nan'}\n")
    print(f"model_sweep: wrote {options.record}, {folder / 'spectrum_m6dbfs.txt'} and "
          f"{folder / 'sndr_vs_amplitude.txt'}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        fail(str(error))
