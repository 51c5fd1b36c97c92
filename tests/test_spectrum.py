import math

import numpy as np
import pytest

from analysis.spectrum import (coherent_frequency, decimated_bin, harmonic_bins, metrics,
                               pick_cycles)

RATE = 100e6


def tone(points, cycles, amplitudes, phases=None):
    n = np.arange(points)
    phases = phases or [0.3 * order for order in range(len(amplitudes))]
    return sum(a * np.sin(2 * np.pi * (order + 1) * cycles * n / points + p)
               for order, (a, p) in enumerate(zip(amplitudes, phases)))


# PICKER CASES
def test_1024_points_13_cycles():
    assert pick_cycles(RATE, 1024, 1.27e6) == 13
    assert coherent_frequency(RATE, 1024, 13) == 1.26953125e6
    assert harmonic_bins(13, 1024, 2) == [26, 39]


def test_4096_points_997_cycles():
    assert pick_cycles(RATE, 4096, 24.34e6) == 997
    assert coherent_frequency(RATE, 4096, 997) == 24.3408203125e6


def test_decimated_record():
    assert coherent_frequency(RATE, 8192, 3903) == 47.64404296875e6
    assert decimated_bin(3903, 8192, 64) == 63


def test_sfdr_record():
    assert pick_cycles(RATE, 128, 47.6e6) == 61
    assert coherent_frequency(RATE, 128, 61) == 47.65625e6


def test_picker_skips_shared_factor():
    assert pick_cycles(RATE, 1024, 1.26953125e6 * 14 / 13) in (13, 15)


# FIGURES
def test_thd_and_sfdr_known_case():
    record = tone(1024, 13, [0.5, 3.16e-3, 1.78e-3, 0.5e-3, 0.28e-3])
    result = metrics(record, 13)
    assert result["thd_dbc"] == pytest.approx(-42.7, abs=0.05)
    assert result["sfdr_dbc"] == pytest.approx(44.0, abs=0.05)
    assert result["fundamental_bin"] == 13
    assert result["amplitude"] == pytest.approx(0.5, rel=1e-9)


def test_factor_of_two_is_seen():
    base = metrics(tone(1024, 13, [0.5, 3.16e-3]), 13)
    doubled = metrics(tone(1024, 13, [0.5, 6.32e-3]), 13)
    assert base["sfdr_dbc"] - doubled["sfdr_dbc"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert base["sfdr_dbc"] == pytest.approx(43.98, abs=0.02)


def test_sign_of_figures():
    result = metrics(tone(1024, 13, [0.5, 0, 1e-3]), 13)
    assert result["thd_dbc"] < 0 < result["sfdr_dbc"]
    assert result["sinad_db"] == pytest.approx(-result["thd_dbc"], abs=0.01)


@pytest.mark.parametrize("second,third", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_unequal_spurs_either_order(second, third):
    result = metrics(tone(1024, 13, [0.5, second, third]), 13)
    assert result["sfdr_dbc"] == pytest.approx(20 * math.log10(0.5 / 2e-3), abs=0.01)
    assert result["worst_spur_bin"] == (26 if second > third else 39)


def test_harmonics_fold_into_first_zone():
    # 61 cycles in 128: the third harmonic lands in bin 73 and folds to bin 55
    assert harmonic_bins(61, 128, 2) == [6, 55]
    record = tone(128, 61, [0.5, 0, 1e-3])
    result = metrics(record, 61)
    assert result["worst_spur_bin"] == 55
    assert result["thd_dbc"] == pytest.approx(20 * math.log10(1e-3 / 0.5), abs=0.01)


def test_decimated_tone_uses_folded_bin():
    full = tone(8192, 3903, [0.5, 0, 1e-3])
    result = metrics(full[::64], 3903)
    assert result["fundamental_bin"] == 63
    assert result["sfdr_dbc"] == pytest.approx(20 * math.log10(500), abs=0.01)


# BAD INPUT
def test_missing_record_fails():
    with pytest.raises(ValueError):
        metrics([], 13)


def test_garbled_record_fails():
    record = tone(1024, 13, [0.5])
    record[100] = np.nan
    with pytest.raises(ValueError):
        metrics(record, 13)
    with pytest.raises(ValueError):
        metrics(["0.1", "x"] * 64, 13)


def test_fundamental_on_dc_fails():
    with pytest.raises(ValueError):
        metrics(tone(128, 61, [0.5]), 128)
