"""Harmonics of a coherent record, each with its amplitude and its phase against the fundamental."""

import math

import numpy as np

from analysis.spectrum import folded_bin

ORDERS = (2, 3, 5)


def _bin(values, order, cycles):
    """Complex amplitude of one harmonic at its aliased place in the full
    spectrum, where a harmonic that folds from the upper half of the band
    keeps its own phase rather than its mirror image's."""
    points = values.size
    spectrum = np.fft.fft(values - values.mean()) / points
    position = (order * cycles) % points
    if position in (0, points - position):
        raise ValueError(f"harmonic {order} falls on DC or Nyquist")
    return spectrum[position]


def harmonics(samples, cycles, orders=ORDERS):
    """Amplitude (dBc) and phase against the fundamental (rad) of each harmonic.

    The phase is that of the harmonic less the order times that of the
    fundamental, which does not depend on where the record starts."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
        raise ValueError("need a finite one-dimensional record of at least 8 samples")
    if not 0 < folded_bin(cycles, values.size) < values.size // 2:
        raise ValueError("fundamental falls on DC or Nyquist")
    fundamental = _bin(values, 1, cycles)
    if abs(fundamental) == 0.0:
        raise ValueError("no fundamental")
    result = {}
    for order in orders:
        if folded_bin(order * cycles, values.size) == folded_bin(cycles, values.size):
            raise ValueError(f"harmonic {order} falls on the fundamental")
        value = _bin(values, order, cycles)
        level = max(abs(value) / abs(fundamental), np.finfo(float).tiny)
        phase = np.angle(value) - order * np.angle(fundamental)
        result[order] = (20.0 * math.log10(level), wrap(phase))
    return result


def wrap(phase):
    """A phase in (-pi, pi]."""
    value = math.remainder(float(phase), 2.0 * math.pi)
    return math.pi if value == -math.pi else value
