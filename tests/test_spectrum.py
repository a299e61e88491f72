"""Tests of the SNDR measurement"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

COUNT = 2 ** 18


def noisy_sine(amplitude, sigma, tone_bin, count=COUNT, seed=3):
    n = np.arange(count)
    noise = np.random.default_rng(seed).normal(0, sigma, count)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / count) + noise


def expected_snr(amplitude, sigma):
    return 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * spectrum.BAND / (spectrum.SAMPLE_RATE / 2)))


def test_coherent_bin_is_odd_and_near():
    tone_bin = spectrum.coherent_bin(15e3, COUNT)
    print(f"15 kHz in {COUNT} samples: bin {tone_bin}")
    assert tone_bin % 2 == 1
    assert abs(tone_bin * spectrum.SAMPLE_RATE / COUNT - 15e3) < spectrum.SAMPLE_RATE / COUNT


@pytest.mark.parametrize("sigma", [1e-3, 1e-4])
def test_known_sine_and_noise(sigma):
    tone_bin = spectrum.coherent_bin(15e3, COUNT)
    record = noisy_sine(0.5, sigma, tone_bin)
    measured = spectrum.sndr_db(record, tone_bin)
    print(f"sigma {sigma}: measured {measured:.3f} dB, expected {expected_snr(0.5, sigma):.3f} dB")
    assert abs(measured - expected_snr(0.5, sigma)) < 0.2
    assert abs(spectrum.tone_dbfs(record, tone_bin) - 20 * math.log10(0.5)) < 0.05


def test_wrong_bin_fails():
    # a tone read one bin off, or at twice its bin, loses most of its power to the noise
    tone_bin = spectrum.coherent_bin(15e3, COUNT)
    record = noisy_sine(0.5, 1e-3, tone_bin)
    right = spectrum.sndr_db(record, tone_bin)
    for wrong in (2 * tone_bin + 1, tone_bin + 2):
        assert spectrum.sndr_db(record, wrong) < right - 20


def test_unwindowed_power_is_off():
    # without the window's 1.5 bins the tone and the noise would read 1.76 dB apart in level
    tone_bin = spectrum.coherent_bin(15e3, COUNT)
    record = noisy_sine(0.5, 1e-3, tone_bin)
    power = spectrum.power_spectrum(record)
    single = 10 * math.log10(power[tone_bin])
    assert abs(single - 20 * math.log10(0.5)) < 0.05
    assert abs(spectrum.tone_dbfs(record, tone_bin) - single) < 0.02


def test_half_band_fails():
    # a band of half the width holds half the noise, so the figure moves by 3 dB
    tone_bin = spectrum.coherent_bin(15e3, COUNT)
    record = noisy_sine(0.5, 1e-3, tone_bin)
    full = spectrum.sndr_db(record, tone_bin)
    half = spectrum.sndr_db(record, tone_bin, band=spectrum.BAND / 2)
    print(f"full band {full:.2f} dB, half band {half:.2f} dB")
    assert abs(half - full - 10 * math.log10(2)) < 0.3


def test_short_record_fails():
    with pytest.raises(MeasureError, match="power of 2"):
        spectrum.sndr_db(np.ones(1000), 11)
    with pytest.raises(MeasureError, match="power of 2"):
        spectrum.coherent_bin(15e3, 3000)


def test_tone_outside_band_fails():
    with pytest.raises(MeasureError, match="inside the band"):
        spectrum.sndr_db(noisy_sine(0.5, 1e-3, 9001), 9001)


def test_nan_fails():
    record = noisy_sine(0.5, 1e-3, 393)
    record[7] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        spectrum.sndr_db(record, 393)


def test_stream_file(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("1\n0\n" * 8)
    assert list(spectrum.read_stream(path, 16)[:2]) == [1.0, -1.0]
    with pytest.raises(MeasureError, match="expected 17"):
        spectrum.read_stream(path, 17)
    path.write_text("1\n0\nx\n1\n")
    with pytest.raises(MeasureError, match="not 0 or 1"):
        spectrum.read_stream(path, 4)
    with pytest.raises(MeasureError, match="missing"):
        spectrum.read_stream(tmp_path / "none.txt", 4)


def test_chopped_inband_noise():
    draws = np.random.default_rng(5).normal(0, 1e-3, 2 ** 18)
    measured = spectrum.chopped_inband_rms(draws, 32)
    print(f"white 1 mVrms: {measured * 1e6:.1f} uVrms in band")
    assert abs(measured / (1e-3 / math.sqrt(32)) - 1) < 0.05
    # stage 2 noise is shaped by its zero in the band
    shaped = spectrum.chopped_inband_rms(spectrum.referred_stage2(draws, 0.3), 32)
    share = 2 / 32 - 2 / math.pi * math.sin(math.pi / 32)
    assert abs(shaped / (1e-3 / 0.3 * math.sqrt(share)) - 1) < 0.05
