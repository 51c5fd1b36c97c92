import math

import numpy as np
import pytest

from analysis import tone_fit

# A tone of 0.25 V read at 30 scattered phases, with a third harmonic at
# -56 dBc and a second at -80 dBc
PHASES = np.random.default_rng(7).uniform(0.0, 2.0 * math.pi, 30)
HD3_DBC = -56.0
HD2_DBC = -80.0


def tone(phases=PHASES, third=HD3_DBC, offset=0.0012):
    return (offset + 0.25 * np.cos(phases + 0.4) + 0.25 * 10 ** (third / 20) * np.cos(3 * phases + 1.1)
            + 0.25 * 10 ** (HD2_DBC / 20) * np.sin(2 * phases))


def test_fit_known_answer():
    dc, amplitudes, extra, residual = tone_fit.fit(PHASES, tone())
    assert dc == pytest.approx(0.0012, abs=1e-12)
    assert abs(amplitudes[1]) == pytest.approx(0.25, rel=1e-9)
    assert np.angle(amplitudes[1]) == pytest.approx(0.4, abs=1e-9)
    levels = tone_fit.levels_dbc(amplitudes)
    assert levels[3] == pytest.approx(HD3_DBC, abs=0.01)
    assert levels[2] == pytest.approx(HD2_DBC, abs=0.01)
    assert extra.size == 0
    assert residual < 1e-12


def test_fit_reads_a_doubled_harmonic_6_db_up():
    _, amplitudes, _, _ = tone_fit.fit(PHASES, tone(third=HD3_DBC + 20 * math.log10(2)))
    assert tone_fit.levels_dbc(amplitudes)[3] == pytest.approx(HD3_DBC + 6.02, abs=0.01)


def test_fit_with_phases_of_the_wrong_sign_mirrors_the_phase():
    # Negated phases fit as well, so a swapped sign shows only in the phases
    _, amplitudes, _, _ = tone_fit.fit(-PHASES, tone())
    _, right, _, _ = tone_fit.fit(PHASES, tone())
    assert np.angle(right[1]) == pytest.approx(0.4, abs=1e-9)
    assert np.angle(amplitudes[1]) == pytest.approx(-0.4, abs=1e-9)


def test_fit_extra_columns():
    places = (np.arange(PHASES.size) % 3 == 0).astype(float)
    _, amplitudes, extra, residual = tone_fit.fit(PHASES, tone() + 0.002 * places, extra=places)
    assert extra[0] == pytest.approx(0.002, abs=1e-12)
    assert tone_fit.levels_dbc(amplitudes)[3] == pytest.approx(HD3_DBC, abs=0.01)
    assert residual < 1e-12


def test_evaluate_returns_the_tone():
    dc, amplitudes, _, _ = tone_fit.fit(PHASES, tone())
    others = np.linspace(0.0, 2.0 * math.pi, 17)
    assert np.allclose(tone_fit.evaluate(dc, amplitudes, others), tone(others), atol=1e-12)


def test_record_sfdr_known_answer():
    _, amplitudes, _, _ = tone_fit.fit(PHASES, tone())
    # 128 decimated samples holding 3903 cycles: the tone in bin 63
    assert tone_fit.record_sfdr(amplitudes, 128, 3903) == pytest.approx(-HD3_DBC, abs=0.01)
    values = tone_fit.record(amplitudes, 128, 3903)
    spectrum = np.abs(np.fft.rfft(values))
    assert int(np.argmax(spectrum)) == 63


def test_too_few_values_fail():
    with pytest.raises(ValueError, match="cannot fit"):
        tone_fit.fit(PHASES[:10], tone()[:10])


def test_phases_that_repeat_fail():
    phases = np.tile(PHASES[:4], 5)
    with pytest.raises(ValueError, match="do not separate"):
        tone_fit.fit(phases, tone(phases))


def test_value_not_finite_fails():
    values = tone()
    values[4] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        tone_fit.fit(PHASES, values)


def test_shapes_that_differ_fail():
    with pytest.raises(ValueError, match="shape"):
        tone_fit.fit(PHASES, tone()[:-1])


def test_no_fundamental_fails():
    with pytest.raises(ValueError, match="no fundamental"):
        tone_fit.levels_dbc(np.zeros(6, dtype=complex))
