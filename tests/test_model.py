"""Tests of the real-number model in Icarus"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_sim  # noqa: E402
import pole_error  # noqa: E402
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
COUNT = 2 ** 18


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model_sim.compile_model(tmp_path_factory.mktemp("model"))


def run(binary, folder, name, count, parameters=None, **options):
    words = model_sim.arguments(binary, folder / f"{name}.txt", count, parameters, **options)
    return model_sim.run_all({name: words}, folder)[0][name]


def test_ideal_loop_quantization_limit(binary, tmp_path):
    # the ideal loop at -6 dBFS and 15 kHz, 2^18 samples: 55.3 dB
    tone_bin = spectrum.coherent_bin(15e3, COUNT)
    largest1, largest2, _, _ = run(binary, tmp_path, "ideal", COUNT, amplitude=10 ** (-6 / 20), tone_bin=tone_bin)
    sndr = spectrum.sndr_db(spectrum.read_stream(tmp_path / "ideal.txt", COUNT), tone_bin)
    print(f"ideal loop: SNDR {sndr:.2f} dB, largest states {largest1:.3f} and {largest2:.3f} V")
    assert abs(sndr - 55.3) < 0.5
    # the swings of the behavioural loop: stage 1 about 0.49 V, stage 2 about 0.31 V
    assert 0.45 < largest1 < 0.53
    assert 0.28 < largest2 < 0.35


def test_parameter_file_of_an_ideal_loop_matches(binary, tmp_path):
    tone_bin = spectrum.coherent_bin(15e3, 2 ** 14)
    options = dict(amplitude=0.5, tone_bin=tone_bin)
    run(binary, tmp_path, "none", 2 ** 14, **options)
    run(binary, tmp_path, "file", 2 ** 14, CASES / "model_params_ideal_gain.txt", **options)
    assert (tmp_path / "none.txt").read_text() == (tmp_path / "file.txt").read_text()


def test_injected_charge_sign_matches_pole_bench(binary, tmp_path):
    # The pole bench gives each stage one DAC step with a decision of 1 and the input at CM. The model's
    # states are the prototype's, and the circuit's outputs are their negatives because the pairs are
    # crossed, so each stage output must take the bench's expected sign.
    _, _, _, traced = run(binary, tmp_path, "inject", 2 ** 10, trace=1)
    cycle, y1, y2, bit, chop = traced[0]
    print(f"first transfer after reset: y1 {y1:+.4f} V, y2 {y2:+.4f} V, bit {bit}, chop {chop}")
    assert bit == 1 and chop == 0
    assert abs(-y1 - pole_error.EXPECTED_SIGN * 0.3 * 0.6) < 1e-9
    assert abs(-y2 - pole_error.EXPECTED_SIGN * 0.25 * 0.6) < 1e-9


def test_dc_input_reads_back(binary, tmp_path):
    # chop and bit pairing: +0.5 must read +0.5, not -0.5
    for dc in (0.5, -0.5):
        _, _, outputs, _ = run(binary, tmp_path, "dc", 128, dc=dc)
        value = outputs[3] / model_sim.FULL_SCALE
        print(f"DC {dc:+.1f}: fourth sinc3 output {value:+.4f}")
        assert abs(value - dc) < 0.01


@pytest.mark.parametrize("case, message", [
    ("model_params_garbled.txt", "expected one number"),
    ("model_params_missing_key.txt", "of the 18 parameters"),
    ("no_such_file.txt", "cannot open"),
])
def test_bad_parameter_file_stops(binary, tmp_path, case, message):
    with pytest.raises(MeasureError, match="model run failed"):
        run(binary, tmp_path, "bad", 1024, CASES / case)
    assert message in (tmp_path / "bad.log").read_text()
