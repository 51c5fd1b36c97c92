import math

import numpy as np
import pytest

from analysis import test_record
from scripts import test_record_doc

FREQUENCY = 47.64404296875e6
PERIOD = 10e-9
AMPLITUDE = 0.26


def instants(phase_index):
    """Sampling instants of places 1 to 6 in one run, 640 ns apart, with a little jitter of the start."""
    first = 95.3e-9 + 1e-12 * phase_index
    return first + 64 * PERIOD * np.arange(6)


def pads(angle, hd3_dbc, hd5_dbc=None, offset=0.0):
    """A tone with known harmonics, each with its own phase, written against the tone's angle."""
    value = offset + AMPLITUDE * np.sin(angle + 0.3)
    value += AMPLITUDE * 10 ** (hd3_dbc / 20) * np.cos(3 * angle - 1.1)
    if hd5_dbc is not None:
        value += AMPLITUDE * 10 ** (hd5_dbc / 20) * np.sin(5 * angle + 2.0)
    return value


def samples(hd3_dbc, hd5_dbc=None, offsets=(0.0, 0.0, 0.0, 0.0, 0.0, 0.0)):
    """Angles, places and values of the 32 fitted samples, from instants and start phases."""
    angles, places, values = [], [], []
    for index, phase in enumerate(test_record.PHASES):
        for place, instant in enumerate(instants(index), start=1):
            if place < 3:
                continue
            angle = 2 * math.pi * FREQUENCY * instant + math.radians(phase)
            angles.append(test_record.tone_angle(instant, phase))
            places.append(place)
            values.append(pads(angle, hd3_dbc, hd5_dbc, offsets[place - 1]))
    return np.array(angles, dtype=float), np.array(places), np.array(values)


def write_run(path, phase_index, hd3_dbc):
    times = instants(phase_index)
    phase = test_record.PHASES[phase_index]
    angles = 2 * math.pi * FREQUENCY * times + math.radians(phase)
    lines = [" place               instant             difference"]
    lines += [f" {place:.12e} {time:.12e} {pads(angle, hd3_dbc):.12e}"
              for place, (time, angle) in enumerate(zip(times, angles), start=1)]
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS
def test_third_harmonic_recovered():
    angles, places, values = samples(-56.0, offsets=(0.3, -0.2, 0.004, -0.003, 0.002, 0.001))
    harmonics, offsets, residual = test_record.fit(angles, places, values)
    found = test_record.figures(test_record.rebuild(harmonics))
    assert found["hd3_dbc"] == pytest.approx(-56.0, abs=0.1)
    assert found["sfdr_dbc"] == pytest.approx(56.0, abs=0.1)
    assert found["hd2_dbc"] < -200
    assert residual < 1e-9
    assert offsets[4] == pytest.approx(-0.003, abs=1e-9)


def test_fifth_harmonic_and_fundamental():
    angles, places, values = samples(-70.0, hd5_dbc=-65.7)
    harmonics, _, _ = test_record.fit(angles, places, values)
    assert math.hypot(*harmonics[1]) == pytest.approx(AMPLITUDE, rel=1e-9)
    found = test_record.figures(test_record.rebuild(harmonics))
    assert found["hd5_dbc"] == pytest.approx(-65.7, abs=0.1)
    assert found["hd3_dbc"] == pytest.approx(-70.0, abs=0.1)
    assert found["sfdr_dbc"] == pytest.approx(65.7, abs=0.1)


def test_rebuilt_record_holds_the_tone_at_bin_63():
    record = test_record.rebuild({1: (0.0, AMPLITUDE), 3: (0.0, 0.0)})
    index = np.arange(128)
    assert record == pytest.approx(AMPLITUDE * np.sin(2 * np.pi * 3903 * index / 128), abs=1e-12)
    assert int(np.argmax(np.abs(np.fft.rfft(record)))) == 63


# WRONG PHASES
# A phase taken at twice the tone's rate, or turned the wrong way, no longer
# fits one set of harmonics across the eight runs.
def test_doubled_rate_does_not_fit():
    angles, places, values = samples(-56.0)
    _, _, residual = test_record.fit(2 * angles, places, values)
    assert residual > 1e-3


def test_reversed_start_phase_does_not_fit():
    angles, places, values = [], [], []
    for index, phase in enumerate(test_record.PHASES):
        for place, instant in enumerate(instants(index), start=1):
            if place >= 3:
                angle = 2 * math.pi * FREQUENCY * instant + math.radians(phase)
                angles.append(test_record.tone_angle(instant, -phase))
                places.append(place)
                values.append(pads(angle, -56.0))
    _, _, residual = test_record.fit(np.array(angles), np.array(places), np.array(values))
    assert residual > 1e-3


def test_tone_angle_matches_the_source():
    instant = 3.3e-9
    angle = test_record.tone_angle(instant, 22.5)
    assert 0.9 + 0.25 * math.sin(angle) == pytest.approx(1.145490605, abs=1e-9)


# RUN FILES
def test_runs_collected_and_fitted(tmp_path):
    runs = []
    for index, phase in enumerate(test_record.PHASES):
        path = tmp_path / f"phase_{phase:05.1f}.txt"
        write_run(path, index, -56.0)
        runs.append((phase, str(path)))
    angles, places, values = test_record.collect(runs)
    assert values.size == 32
    assert sorted(set(places.tolist())) == [3, 4, 5, 6]
    harmonics, _, _ = test_record.fit(angles, places, values)
    assert test_record.figures(test_record.rebuild(harmonics))["hd3_dbc"] == pytest.approx(-56.0, abs=0.1)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(OSError):
        test_record.collect([(0.0, str(tmp_path / "absent.txt"))])


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:-1],
    lambda lines: lines[:3] + [lines[3].replace("e-01", "e-0x")] + lines[4:],
    lambda lines: [lines[0].replace("difference", "held")] + lines[1:],
    lambda lines: lines[:2] + [lines[2].replace(lines[2].split()[2], "nan")] + lines[3:],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
    lambda lines: [],
])
def test_garbled_run_file_fails(tmp_path, edit):
    path = tmp_path / "run.txt"
    write_run(path, 0, -56.0)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(ValueError):
        test_record.read_samples(str(path))


def test_too_few_samples_fail():
    angles, places, values = samples(-56.0)
    with pytest.raises(ValueError):
        test_record.fit(angles[:12], places[:12], values[:12])


def test_unknown_place_fails():
    angles, places, values = samples(-56.0)
    places[0] = 2
    with pytest.raises(ValueError):
        test_record.fit(angles, places, values)


def test_samples_that_are_not_finite_fail():
    angles, places, values = samples(-56.0)
    values[5] = np.nan
    with pytest.raises(ValueError):
        test_record.fit(angles, places, values)


def finished_run(folder, log, samples=True):
    folder.mkdir()
    (folder / "run.log").write_text(log)
    if samples:
        (folder / test_record.SAMPLES_FILE).write_text("place instant difference\n")
    return test_record.Run(0.0, str(folder))


def test_finished_run_passes(tmp_path):
    finished_run(tmp_path / "run", "Note: Simulation executed from .control section\n").check(0)


def test_run_with_an_error_in_its_log_fails(tmp_path):
    run = finished_run(tmp_path / "run", "Error: no such vector padp\n")
    with pytest.raises(RuntimeError, match="run: Error"):
        run.check(0)


def test_run_that_exits_non_zero_fails(tmp_path):
    with pytest.raises(RuntimeError, match="exit code 1"):
        finished_run(tmp_path / "run", "").check(1)


def test_run_without_its_samples_fails(tmp_path):
    run = finished_run(tmp_path / "run", "", samples=False)
    with pytest.raises(RuntimeError, match="was not written"):
        run.check(0)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert test_record.main([]) == 1
    assert "not run by signoff" in capsys.readouterr().err


# RECORD FILE
MISSED = """test_record ss_cold: sfdr_dbc=56.42, hd2_dbc=-86.10, hd3_dbc=-56.42, hd5_dbc=-65.70, fit_residual_uv=12.0, samples=32
row test_record_sfdr, missed on the schematic: 56.42 dBc (at least 60) at ss_cold
"""

UNMEASURED = """test_record ss_cold: command failed
row test_record_sfdr, not measured: 1 of 1 runs gave no value: at ss_cold, command exited with code 1
"""


def test_record_states_a_missed_row():
    text, code = test_record_doc.record("signoff sim ...", 1, MISSED, [(0.0, 41.0, 40.5)], "2026-12-26")
    assert code == 0
    assert "The row is missed." in text
    assert "56.42 dBc at ss_cold, set by HD3, where the limit is at least 60 dBc" in text
    assert "| 0 | 41.0 | 40.5 |" in text


def test_record_of_a_failed_run_fails():
    text, code = test_record_doc.record("signoff sim ...", 1, UNMEASURED, None, "2026-12-26")
    assert code == 1
    assert "was not judged" in text


def test_record_of_empty_output_fails():
    _, code = test_record_doc.record("signoff sim ...", 1, "", None, "2026-12-26")
    assert code == 1
