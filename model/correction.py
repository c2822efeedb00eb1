"""Digital correction of the feedback DAC's unit mismatch: a per-unit term added to the output code, fitted by Nelder-Mead."""

import numpy as np
from scipy.optimize import minimize

import loop
import spectrum


def selections(codes, shaping="dwa", pointer=0):
    """Which units each sample's code selected, as the logic does it."""
    codes = np.asarray(codes, int)
    chosen = np.zeros((len(codes), loop.UNITS), bool)
    unit = np.arange(loop.UNITS)
    for n, code in enumerate(codes):
        if shaping == "dwa":
            chosen[n] = (unit - pointer) % loop.UNITS < code
            pointer = (pointer + code) % loop.UNITS
        else:
            chosen[n] = unit < code
    return chosen


def band_bins(count, signal_hz, sample_rate=1 / loop.SAMPLE):
    """Bins of the band that hold noise and distortion, and those of the signal's lobe."""
    resolution = sample_rate / count
    top = int(loop.BAND / resolution)
    peak = int(round(signal_hz / resolution))
    bins = np.arange(spectrum.DC_BINS, top + 1)
    lobe = np.abs(bins - peak) <= spectrum.SIGNAL_BINS
    return bins[~lobe], bins[lobe]


def fit(codes, signal_hz, shaping="dwa"):
    """Per-unit corrections and the corrected codes.

    Each selected unit adds its own term to the code. The spectrum of the corrected code is linear in
    the terms, so the windowed spectra of the code and of each unit's selection are taken once, and
    Nelder-Mead minimises the in-band error against the signal (terms of -1 would cancel the code).
    """
    codes = np.asarray(codes, float)
    chosen = selections(codes, shaping).astype(float)
    window = np.hanning(len(codes) + 1)[:-1]
    error_bins, signal_bins = band_bins(len(codes), signal_hz)
    code_spectrum = np.fft.rfft((codes - codes.mean()) * window)
    unit_spectra = np.fft.rfft((chosen - chosen.mean(axis=0)) * window[:, None], axis=0)

    def cost(terms):
        error = np.sum(np.abs(code_spectrum[error_bins] + unit_spectra[error_bins] @ terms) ** 2)
        signal = np.sum(np.abs(code_spectrum[signal_bins] + unit_spectra[signal_bins] @ terms) ** 2)
        return np.log10(error / signal)

    result = minimize(cost, np.zeros(loop.UNITS), method="Nelder-Mead",
                      options={"maxiter": 20000, "maxfev": 20000, "xatol": 1e-8, "fatol": 1e-9, "adaptive": True})
    return result.x, codes + chosen @ result.x, result


def apply(codes, terms, shaping="dwa"):
    """Codes with fitted per-unit terms added."""
    return np.asarray(codes, float) + selections(codes, shaping).astype(float) @ terms
