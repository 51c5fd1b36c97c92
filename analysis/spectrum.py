"""Coherent-sampling spectrum figures: frequency picker, THD, SFDR and SINAD."""

import math

import numpy as np


def coherent_frequency(sample_rate, points, cycles):
    return sample_rate * cycles / points


def pick_cycles(sample_rate, points, target):
    """Cycle count nearest the target frequency that shares no factor with the record length."""
    if points < 4 or sample_rate <= 0 or not 0 < target < sample_rate / 2:
        raise ValueError("record or target out of range")
    ideal = target * points / sample_rate
    candidates = sorted(range(1, points // 2), key=lambda c: (abs(c - ideal), c))
    for cycles in candidates:
        if math.gcd(cycles, points) == 1:
            return cycles
    raise ValueError("no coprime cycle count")


def folded_bin(cycles, points):
    """Bin of a tone of the given cycle count after folding into the first Nyquist zone."""
    position = cycles % points
    return points - position if position > points // 2 else position


def decimated_bin(cycles, points, decimation):
    if points % decimation:
        raise ValueError("record length is not a multiple of the decimation")
    return folded_bin(cycles, points // decimation)


def harmonic_bins(cycles, points, count):
    """Folded bins of harmonics 2 to count + 1."""
    return [folded_bin(order * cycles, points) for order in range(2, count + 2)]


def _check(samples, cycles):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise ValueError("need a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    if not 0 < folded_bin(cycles, values.size) < values.size // 2:
        raise ValueError("fundamental falls on DC or Nyquist")
    return values


def bin_power(samples):
    """One-sided mean-square power of each bin, rectangular window."""
    values = np.asarray(samples, dtype=float)
    points = values.size
    spectrum = np.fft.rfft(values - values.mean()) / points
    power = 2.0 * np.abs(spectrum) ** 2
    power[0] = 0.0
    if points % 2 == 0:
        power[-1] /= 2.0
    return power


def metrics(samples, cycles, harmonics=5):
    """THD, SFDR and SINAD of a coherent record in dB relative to the fundamental."""
    values = _check(samples, cycles)
    points = values.size
    power = bin_power(values)
    fundamental = folded_bin(cycles, points)
    carrier = power[fundamental]
    if carrier <= 0.0:
        raise ValueError("no fundamental")

    # HARMONICS
    distortion_bins = {b for b in harmonic_bins(cycles, points, harmonics) if b not in (0, fundamental)}
    distortion = sum(power[b] for b in distortion_bins)

    # SPURS AND NOISE
    others = np.delete(power[1:], fundamental - 1)
    spur = others.max()
    rest = others.sum()
    floor = np.finfo(float).tiny
    return {
        "fundamental_bin": fundamental,
        "amplitude": math.sqrt(2.0 * carrier),
        "thd_dbc": 10.0 * math.log10(max(distortion, floor) / carrier),
        "sfdr_dbc": 10.0 * math.log10(carrier / max(spur, floor)),
        "sinad_db": 10.0 * math.log10(carrier / max(rest, floor)),
        "worst_spur_bin": int(np.argmax(np.where(np.arange(power.size) == fundamental, -1.0, power))),
    }
