"""Harmonics of a tone read at scattered phases, and the coherent record that they give."""

import math

import numpy as np

from analysis.spectrum import metrics


def harmonic_basis(phase, orders):
    """Columns of a constant and of the cosine and sine of each order of the phase."""
    phase = np.asarray(phase, dtype=float)
    columns = [np.ones_like(phase)]
    for order in range(1, orders + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def fit(phase, values, orders=5, extra=None):
    """Least-squares DC and harmonics of values read at the given tone phases.

    extra holds further columns of the fit (offsets, say), whose coefficients
    are returned apart. Returns the DC, the complex amplitude of each order
    (index 1 to orders, index 0 unused), the extra coefficients and the
    largest residual."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape:
        raise ValueError("phases and values differ in shape")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise ValueError("a phase or value is not finite")
    basis = harmonic_basis(phase, orders)
    extra_count = 0
    if extra is not None:
        extra = np.asarray(extra, dtype=float).reshape(values.size, -1)
        extra_count = extra.shape[1]
        basis = np.column_stack([basis, extra])
    if values.size <= basis.shape[1]:
        raise ValueError(f"{values.size} values cannot fit {basis.shape[1]} terms")
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the phases do not separate the harmonics")
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.max(np.abs(values - basis @ coefficients)))
    amplitudes = np.zeros(orders + 1, dtype=complex)
    for order in range(1, orders + 1):
        cosine, sine = coefficients[2 * order - 1], coefficients[2 * order]
        amplitudes[order] = complex(cosine, -sine)
    return coefficients[0], amplitudes, coefficients[basis.shape[1] - extra_count:], residual


def evaluate(dc, amplitudes, phase):
    """The fitted tone at the given phases."""
    phase = np.asarray(phase, dtype=float)
    values = np.full(phase.shape, float(dc))
    for order in range(1, len(amplitudes)):
        values += np.real(amplitudes[order] * np.exp(1j * order * phase))
    return values


def levels_dbc(amplitudes):
    """Level of each harmonic from the second against the fundamental."""
    fundamental = abs(amplitudes[1])
    if fundamental == 0.0:
        raise ValueError("no fundamental")
    return {order: 20.0 * math.log10(max(abs(amplitudes[order]) / fundamental, np.finfo(float).tiny))
            for order in range(2, len(amplitudes))}


def record(amplitudes, points, cycles):
    """The coherent record that the harmonics give, points samples holding
    cycles periods. A decimated record holds the cycles of the whole record,
    since only its phase at each sample matters."""
    return evaluate(0.0, amplitudes, 2.0 * math.pi * cycles * np.arange(points) / points)


def record_sfdr(amplitudes, points, cycles):
    """SFDR of that record in dBc."""
    return metrics(record(amplitudes, points, cycles), cycles)["sfdr_dbc"]
