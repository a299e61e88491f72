"""SNDR of a chopped-back model bitstream"""

import math
from pathlib import Path

import numpy as np

from measure import MeasureError

SAMPLE_RATE = 10e6
BAND = 156.25e3
# A coherent tone under a Hann window holds its power in its own bin and the two beside it, and the window
# spreads DC over bins 0 to 2.
SIGNAL_HALF_WIDTH = 1
DC_BINS = 3
MIN_SAMPLES = 1024


def coherent_bin(frequency, count, sample_rate=SAMPLE_RATE):
    """The odd bin nearest to a frequency, so the tone repeats only after the whole record."""
    if count < MIN_SAMPLES or count & (count - 1):
        raise MeasureError(f"record length {count} is not a power of 2 of at least {MIN_SAMPLES}")
    nearest = int(round(frequency * count / sample_rate))
    if nearest % 2 == 0:
        nearest += 1 if frequency * count / sample_rate >= nearest else -1
    return max(nearest, 1)


def read_stream(path, count):
    """A record of +-1 samples from a file of 0 and 1 lines, exactly count of them."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing (did the model run?)")
    words = path.read_text().split()
    if len(words) != count:
        raise MeasureError(f"{path}: {len(words)} samples, expected {count}")
    if any(word not in ("0", "1") for word in words):
        bad = next(word for word in words if word not in ("0", "1"))
        raise MeasureError(f"{path}: sample {bad[:20]!r} is not 0 or 1")
    return 2.0 * (np.array(words) == "1") - 1.0


def power_spectrum(record):
    """Hann-windowed power per bin, with the full-scale sine at 0 dB."""
    record = np.asarray(record, dtype=float)
    count = len(record)
    if count < MIN_SAMPLES or count & (count - 1):
        raise MeasureError(f"record length {count} is not a power of 2 of at least {MIN_SAMPLES}")
    if not np.all(np.isfinite(record)):
        raise MeasureError("the record holds nan or inf")
    window = np.hanning(count + 1)[:-1]
    power = np.abs(np.fft.rfft(record * window)) ** 2
    # a full-scale sine of amplitude 1 puts (sum(window)/2)^2 in its bin
    return power / (np.sum(window) / 2) ** 2


def band_bins(count, band=BAND, sample_rate=SAMPLE_RATE):
    return int(math.floor(band * count / sample_rate))


def sndr_db(record, tone_bin, band=BAND, sample_rate=SAMPLE_RATE):
    """Signal over noise and distortion in the band, in dB.

    The noise of the bins left out (DC and the tone's own) is made up at the mean density of the rest."""
    power = power_spectrum(record)
    count = len(record)
    last = band_bins(count, band, sample_rate)
    if not DC_BINS + SIGNAL_HALF_WIDTH <= tone_bin <= last - SIGNAL_HALF_WIDTH:
        raise MeasureError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS} to {last})")
    signal_bins = np.arange(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    in_band = np.zeros(len(power), dtype=bool)
    in_band[DC_BINS:last + 1] = True
    in_band[signal_bins] = False
    # Hann spreads white noise over 1.5 bins, which the signal's three bins gather as well, so the window's
    # noise bandwidth cancels in the ratio.
    signal = power[signal_bins].sum() / 1.5
    noise = power[in_band].sum() / 1.5 * (last + 1) / in_band.sum()
    if signal <= 0 or noise <= 0:
        raise MeasureError("no signal or no noise in the band")
    return 10 * math.log10(signal / noise)


def tone_dbfs(record, tone_bin):
    """Level of the tone, in dB below the full-scale sine."""
    power = power_spectrum(record)
    return 10 * math.log10(power[tone_bin - SIGNAL_HALF_WIDTH:tone_bin + SIGNAL_HALF_WIDTH + 1].sum() / 1.5)


def chopped_inband_rms(draws, osr):
    """Rms in the band of noise added ahead of the chop-back: the band fs/(2 osr) about fs/2, where the
    chopped input sits."""
    draws = np.asarray(draws, dtype=float)
    count = len(draws)
    if count < MIN_SAMPLES or count & (count - 1):
        raise MeasureError(f"record length {count} is not a power of 2 of at least {MIN_SAMPLES}")
    if osr < 1:
        raise MeasureError("oversampling ratio below 1")
    back = draws * (-1.0) ** np.arange(count)
    power = np.abs(np.fft.rfft(back)) ** 2 / count ** 2
    last = int(count / (2 * osr))
    # one-sided bins above DC count twice
    return math.sqrt(power[0] + 2 * power[1:last + 1].sum())


def referred_stage2(draws, a1):
    """Stage 2 input noise at the modulator input: through |1 + z^-1| / a1, the inverse of stage 1."""
    draws = np.asarray(draws, dtype=float)
    return (draws + np.concatenate([[0.0], draws[:-1]])) / a1
