import math

import numpy as np
import pytest

from model.harmonics import harmonics, wrap

POINTS = 128
CYCLES = 61
AMPLITUDE = 0.35
# order: (dBc, phase against the fundamental in rad)
KNOWN = {2: (-95.9, 1.0), 3: (-89.2, -2.0), 5: (-106.0, 0.5)}


def record(known=KNOWN, start=0.3, shift=0):
    k = np.arange(POINTS) + shift
    angle = 2 * math.pi * CYCLES * k / POINTS
    values = AMPLITUDE * np.cos(angle + start)
    for order, (level, phase) in known.items():
        values += AMPLITUDE * 10 ** (level / 20) * np.cos(order * (angle + start) + phase)
    return values


def test_known_answer():
    result = harmonics(record(), CYCLES)
    for order, (level, phase) in KNOWN.items():
        assert result[order][0] == pytest.approx(level, abs=1e-6)
        assert result[order][1] == pytest.approx(phase, abs=1e-6)


@pytest.mark.parametrize("shift", [1, 17, 40])
def test_phase_does_not_depend_on_the_record_start(shift):
    result = harmonics(record(shift=shift, start=-1.1), CYCLES)
    for order, (level, phase) in KNOWN.items():
        assert result[order][1] == pytest.approx(phase, abs=1e-6)


def test_doubled_harmonic_reads_6_db_higher():
    doubled = dict(KNOWN)
    doubled[3] = (KNOWN[3][0] + 20 * math.log10(2), KNOWN[3][1])
    result = harmonics(record(doubled), CYCLES)
    assert result[3][0] == pytest.approx(-83.18, abs=0.01)
    assert result[2][0] == pytest.approx(KNOWN[2][0], abs=1e-6)


def test_negated_harmonic_turns_by_pi():
    turned = dict(KNOWN)
    turned[3] = (KNOWN[3][0], KNOWN[3][1] + math.pi)
    result = harmonics(record(turned), CYCLES)
    assert result[3][1] == pytest.approx(wrap(KNOWN[3][1] + math.pi), abs=1e-6)
    assert abs(wrap(result[3][1] - KNOWN[3][1])) == pytest.approx(math.pi, abs=1e-6)


def test_wrap():
    assert wrap(3 * math.pi / 2) == pytest.approx(-math.pi / 2)
    assert wrap(-math.pi) == pytest.approx(math.pi)
    assert wrap(-7.0) == pytest.approx(-7.0 + 2 * math.pi)


def test_garbled_record_fails():
    values = record()
    values[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        harmonics(values, CYCLES)
    with pytest.raises(ValueError, match="finite"):
        harmonics(values[:4], CYCLES)


def test_fundamental_on_dc_fails():
    with pytest.raises(ValueError, match="DC or Nyquist"):
        harmonics(record(), 64)
