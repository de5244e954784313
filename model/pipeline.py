"""Ideal-stage pipeline: 2.5-bit, 2.5-bit and 4-bit flash, with stage gains as parameters."""
import numpy as np

from model.recombine import VR, word

STAGE_THRESHOLDS = np.array([-5, -3, -1, 1, 3, 5]) / 8
FLASH_THRESHOLDS = np.arange(-7, 8) / 8


def convert(vin, gain1, gain2):
    """Stage digits of each input (volts, differential) through stages of gains gain1 and gain2."""
    x = np.atleast_1d(np.asarray(vin, dtype=float)) / VR
    d1 = np.searchsorted(STAGE_THRESHOLDS, x, side="right") - 3
    r1 = gain1 * (x - d1 / 4)
    d2 = np.searchsorted(STAGE_THRESHOLDS, r1, side="right") - 3
    r2 = gain2 * (r1 - d2 / 4)
    d3 = np.searchsorted(FLASH_THRESHOLDS, r2, side="right")
    return d1, d2, d3


def words(vin, gain1, gain2, weights=None):
    """10-bit words of the inputs, recombined with the measured gains (default: the true ones)."""
    weight1, weight2 = weights or (gain1, gain2)
    d1, d2, d3 = convert(vin, gain1, gain2)
    return np.array([word(int(a), int(b), int(c), weight1, weight2) for a, b, c in zip(d1, d2, d3)])


def sndr_db(samples, cycles):
    """SNDR of a coherently sampled sine (cycles periods in the record), in dB."""
    spectrum = np.abs(np.fft.rfft(np.asarray(samples, dtype=float) - np.mean(samples))) ** 2
    if not 0 < cycles < len(spectrum) - 1:
        raise ValueError("the tone must lie inside the spectrum")
    signal = spectrum[cycles]
    noise = spectrum[1:].sum() - signal
    return 10 * np.log10(signal / noise)


def sine_record(count=4096, cycles=2039, level_dbfs=-1.0):
    """Coherent near-Nyquist sine in volts (cycles odd and prime to count)."""
    amplitude = VR * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count)


def missing_codes(gain1, gain2, steps=20000):
    """8-bit codes never produced by a fine full-scale ramp."""
    ramp = np.linspace(-VR * 0.999, VR * 0.999, steps)
    codes = set(int(value) >> 2 for value in words(ramp, gain1, gain2))
    return sorted(set(range(1, 255)) - codes)
