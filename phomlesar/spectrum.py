import math

import numpy as np

from phomlesar.codes import ReadError, lsb

HARMONICS = 5


def coherent_sine(points, cycles, amplitude_v, offset_v=0.0):
    """A sine of exactly `cycles` periods in `points` samples, sampled at the conversion rate."""
    if points < 8 or points & (points - 1):
        raise ReadError(f"{points} points is not a power of two of 8 or more")
    if not 0 < cycles < points // 2 or math.gcd(cycles, points) != 1:
        raise ReadError(f"{cycles} cycles is not coprime with {points} points below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(points) / points
    return offset_v + amplitude_v * np.sin(phase)


def fold(bin_index, points):
    bin_index %= points
    return min(bin_index, points - bin_index)


def power_spectrum(samples):
    """One-sided power of each bin from DC to Nyquist, in the units of the samples squared."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise ReadError("a record must be at least 8 finite samples")
    points = samples.size
    power = np.abs(np.fft.rfft(samples)) ** 2 / points**2
    power[1:points // 2] *= 2
    return power


def measure(samples, cycles, harmonics=HARMONICS):
    """SNDR, SNR, SFDR and ENOB of a coherent record, in dB and bits."""
    power = power_spectrum(samples)
    points = len(samples)
    if not 0 < cycles < points // 2:
        raise ReadError(f"signal bin {cycles} lies outside the spectrum")

    signal = power[cycles]
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ReadError("the record has no signal or no noise to measure")

    distortion_bins = {fold(order * cycles, points) for order in range(2, harmonics + 2)} - {0, cycles}
    distortion = sum(rest[index] for index in distortion_bins)
    sndr = 10 * math.log10(signal / rest.sum())
    return {"sndr_db": sndr,
            "snr_db": 10 * math.log10(signal / (rest.sum() - distortion)),
            "sfdr_db": 10 * math.log10(signal / rest.max()),
            "enob": (sndr - 1.76) / 6.02}


def spectrum_dbfs(codes, vref):
    """Spectrum of output codes in dB against a full-scale sine (peak of vref, that is 512 LSB)."""
    full_scale = (vref / lsb(vref)) ** 2 / 2
    power = power_spectrum(np.asarray(codes, dtype=float))
    return 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
