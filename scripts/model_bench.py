"""saichop model bench: block extraction, then SNDR and the DC 0.8 run"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, fail, report_cpu, run_folder  # noqa: E402
import model_extract  # noqa: E402
import model_sim  # noqa: E402
import spectrum  # noqa: E402

LOCKED_COUNT = 2 ** 18
SIDE_COUNT = 2 ** 16
DC_COUNT = 2 ** 16
AMPLITUDE_DBFS = -6.0
LOCKED_TONE = 15e3
SIDE_TONES = (1e3, 50e3, 100e3)
DC_INPUT = 0.8
DC_TOLERANCE = 0.01
# outputs from the fourth on, 128 cycles after the release, as the function rows count them
FIRST_COUNTED = 3


def tone_jobs(binary, folder, parameters):
    amplitude = 10 ** (AMPLITUDE_DBFS / 20)
    jobs, bins = {}, {}
    for frequency in (LOCKED_TONE,) + SIDE_TONES:
        count = LOCKED_COUNT if frequency == LOCKED_TONE else SIDE_COUNT
        name = f"tone_{frequency / 1e3:g}k"
        bins[name] = (frequency, count, spectrum.coherent_bin(frequency, count))
        jobs[name] = model_sim.arguments(binary, folder / f"{name}.txt", count, parameters, amplitude, bins[name][2])
    return jobs, bins


def dc_verdict(outputs, largest, clips, target=DC_INPUT):
    """(1 or 0, worst sinc3 error in FS) of a DC run: both states below their rails, and every sinc3 output
    from the fourth on within DC_TOLERANCE of the input."""
    complete = outputs[FIRST_COUNTED:]
    if len(complete) < 8:
        raise MeasureError(f"the DC run gave {len(outputs)} sinc3 outputs, too few")
    error = float(np.max(np.abs(np.array(complete) / model_sim.FULL_SCALE - target)))
    bounded = all(state < clip for state, clip in zip(largest, clips))
    return int(bounded and error <= DC_TOLERANCE), error


def model_noise_uvrms(path, count=DC_COUNT):
    """In-band rms of the model's own noise draws at the modulator input."""
    draws = np.loadtxt(path)
    if draws.shape != (count, 2):
        raise MeasureError(f"{path}: expected {count} rows of two draws")
    stage1 = spectrum.chopped_inband_rms(draws[:, 0], model_extract.OSR)
    stage2 = spectrum.chopped_inband_rms(spectrum.referred_stage2(draws[:, 1], model_extract.A1), model_extract.OSR)
    return float(np.hypot(stage1, stage2)) * 1e6


def main():
    base = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDDD") or os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    start = os.times()

    # extract the parameters at this corner
    (parameters_path, parameters), _ = model_extract.extract(base / "model", vdd, seed)
    for key in model_extract.KEYS:
        print(f"model: {key} {parameters[key]:.6g}", flush=True)

    # run the tones and the DC input, which records its noise draws
    folder = base / "model"
    binary = model_sim.compile_model(folder)
    jobs, bins = tone_jobs(binary, folder, parameters_path)
    jobs["dc_0p8"] = model_sim.arguments(binary, folder / "dc_0p8.txt", DC_COUNT, parameters_path, dc=DC_INPUT) + \
        [f"+noise_out={folder / 'noise_draws.txt'}"]
    print(f"model: {len(jobs)} model runs in Icarus", flush=True)
    results, _ = model_sim.run_all(jobs, folder)

    # SNDR of each tone
    figures = {}
    for name, (frequency, count, tone_bin) in bins.items():
        record = spectrum.read_stream(folder / f"{name}.txt", count)
        figures[name] = spectrum.sndr_db(record, tone_bin)
        print(f"model: {frequency / 1e3:g} kHz (bin {tone_bin} of {count}), tone "
              f"{spectrum.tone_dbfs(record, tone_bin):.2f} dBFS, SNDR {figures[name]:.2f} dB, largest states "
              f"{results[name][0]:.3f} and {results[name][1]:.3f} V", flush=True)

    # DC at 0.8 of the reference
    largest1, largest2, outputs, _ = results["dc_0p8"]
    stable, error = dc_verdict(outputs, (largest1, largest2), (parameters["clip1"], parameters["clip2"]))
    print(f"model: DC {DC_INPUT} over {DC_COUNT} cycles, largest states {largest1:.3f} V "
          f"(rail {parameters['clip1']:.3f}) and {largest2:.3f} V (rail {parameters['clip2']:.3f}), "
          f"worst sinc3 error {error * 100:.3f}% FS", flush=True)

    # the model's noise against the noise bench's figure
    noise = model_noise_uvrms(folder / "noise_draws.txt")
    print(f"model: in-band noise of the model's draws {noise:.1f} uVrms against {parameters['inband_uvrms']:.1f} uVrms "
          f"from the noise bench at {os.environ['SIGNOFF_TEMP']} C", flush=True)

    end = os.times()
    cpu = (end.user - start.user) + (end.system - start.system) + (end.children_user - start.children_user) + \
        (end.children_system - start.children_system)
    print(f"model: {cpu / 60:.2f} CPU-minutes, extraction included", flush=True)

    print(f"sndr_db = {figures['tone_15k']:.3f}")
    for frequency in SIDE_TONES:
        print(f"sndr_{frequency / 1e3:g}k_db = {figures[f'tone_{frequency / 1e3:g}k']:.3f}")
    print(f"dc_0p8_stable = {stable}")
    print(f"dc_0p8_error_pct_fs = {error * 100:.4f}")
    print(f"noise_uvrms = {noise:.2f}")
    print(f"cpu_minutes = {cpu / 60:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError, ValueError) as error:
        report_cpu()
        fail(str(error))
    report_cpu()
