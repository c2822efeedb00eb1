"""Hann-windowed spectrum, SNDR and dynamic range of a code record."""

import numpy as np

SIGNAL_BINS = 3   # either side of the peak: the Hann window's main lobe
DC_BINS = 3


def power_spectrum(codes):
    """One-sided power of each bin, scaled so that a sine's main lobe sums to its mean square."""
    codes = np.asarray(codes, float)
    # periodic Hann, so that a tone on a bin stays within three bins
    window = np.hanning(len(codes) + 1)[:-1]
    spectrum = np.fft.rfft((codes - codes.mean()) * window)
    return 2 * np.abs(spectrum) ** 2 / (len(codes) * np.sum(window ** 2))


def sndr_db(codes, sample_rate, signal_hz, band_hz):
    """Signal against noise and distortion in the band, the signal taken around its expected bin."""
    power = power_spectrum(codes)
    resolution = sample_rate / len(codes)
    top = int(band_hz / resolution)
    expected = int(round(signal_hz / resolution))
    low, high = max(expected - SIGNAL_BINS - 1, 0), expected + SIGNAL_BINS + 2
    peak = low + int(np.argmax(power[low:high]))
    signal = power[peak - SIGNAL_BINS:peak + SIGNAL_BINS + 1].sum()
    rest = power[DC_BINS:top + 1].sum() - signal
    return 10 * np.log10(signal / rest)


def spectrum_dbfs(codes, sample_rate, full_scale):
    """Frequency and power in dB against a full-scale sine of the given peak amplitude in codes."""
    power = power_spectrum(codes)
    reference = full_scale ** 2 / 2
    frequency = np.arange(len(power)) * sample_rate / len(codes)
    return frequency, 10 * np.log10(np.maximum(power, 1e-30) / reference)


def dynamic_range_db(levels_db, sndr):
    """Input level, against the specified input, at which SNDR extrapolates to 0 dB, negated.

    A line of slope one is fitted to the levels at or below -20 dB, where noise sets the SNDR.
    """
    levels_db = np.asarray(levels_db, float)
    sndr = np.asarray(sndr, float)
    small = levels_db <= -20
    if not small.any():
        raise ValueError("no input level at or below -20 dB in the sweep")
    return float(np.mean(sndr[small] - levels_db[small]))
