import math

import numpy as np
import pytest

from scripts import plot_datasheet as plot


def tone(cycles, points, spur_dbc=None, order=3, stride=1, total=None):
    total = total or points
    n = np.arange(points) * stride
    values = 0.35 * np.sin(2 * np.pi * cycles * n / total + 0.4)
    if spur_dbc is not None:
        values += 0.35 * 10 ** (-spur_dbc / 20) * np.sin(2 * np.pi * order * cycles * n / total + 1.1)
    return values


def write_columns(path, columns):
    names = list(columns)
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def make_run(root, sfdr=(("tt", 90.0), ("ss_cold", 71.0)), model=(("tt", 80.0), ("ss_hot", 65.0))):
    spec = root / "spec"
    for corner, spur in sfdr:
        write_columns(spec / "sfdr" / corner / "sfdr_samples.txt",
                      {"index": np.arange(128.0), "held": tone(61, 128, spur), "reference": tone(61, 128)})
    since_end = -5.5e-9 + 20e-12 * np.arange(330)
    final = np.where(since_end < -5.2e-9, -0.5, 0.5)
    tracked = final - np.where(since_end < -5.2e-9, 0.15, np.exp(-(since_end + 5.2e-9) / 0.5e-9))
    for corner in ("tt", "ss_hot"):
        write_columns(spec / "settle" / corner / "settle_track.txt",
                      {"time": since_end + 45e-9, "since_end": since_end, "tracked": tracked, "final": final})
    time = 2e-9 * np.arange(700)
    pad = 0.9 + 0.13 * np.tanh((time - 0.3e-6) / 20e-9)
    write_columns(spec / "pads" / "tt" / "pads_waveform.txt",
                  {"time": time, "padp": pad, "padn": 1.8 - pad, "tvalid": 1.8 * (time > 0.8e-6)})
    for corner, spur in model:
        samples = tone(3903, 128, spur, stride=64, total=8192)
        folder = spec / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_test.txt").write_text(
            "".join(f"{k} {value:.12e}\n" for k, value in enumerate(samples)))
    return spec


# SPECTRA
def test_held_tone_and_harmonic_land_in_their_bins():
    levels, sfdr = plot.spectrum_dbc(tone(61, 128, 70.0), 61)
    assert int(np.argmax(levels)) + 1 == 61
    assert math.isclose(levels[60], 0.0, abs_tol=1e-9)
    assert math.isclose(levels[55 - 1], -70.0, abs_tol=0.05)
    assert math.isclose(sfdr, 70.0, abs_tol=0.05)


def test_decimated_tone_lands_in_bin_63():
    levels, _ = plot.spectrum_dbc(tone(3903, 128, stride=64, total=8192), 3903)
    assert int(np.argmax(levels)) + 1 == 63


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_corner_is_the_lowest_sfdr(order):
    spurs = {"a": 72.0, "b": 61.0}
    records = {name: tone(61, 128, spurs[name]) for name in order}
    corner, sfdr = plot.worst_corner(records, 61)
    assert corner == "b"
    assert math.isclose(sfdr, 61.0, abs_tol=0.05)


# READING
def test_record_of_one_or_two_columns(tmp_path):
    samples = tone(3903, 128, stride=64, total=8192)
    one = tmp_path / "one.txt"
    one.write_text("".join(f"{value}\n" for value in samples))
    two = tmp_path / "two.txt"
    two.write_text("index difference\n" + "".join(f"{k} {value}\n" for k, value in enumerate(samples)))
    assert np.allclose(plot.read_record(one, 128), samples)
    assert np.allclose(plot.read_record(two, 128), samples)


def test_short_or_garbled_record_fails(tmp_path):
    short = tmp_path / "short.txt"
    short.write_text("".join(f"{k} 0.1\n" for k in range(127)))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("".join(f"{k} 0.1\n" for k in range(64)) + "64 nan-ish\n")
    with pytest.raises(plot.InputError):
        plot.read_record(short, 128)
    with pytest.raises(plot.InputError):
        plot.read_record(garbled, 128)


def test_waveform_without_a_named_column_fails(tmp_path):
    path = tmp_path / "settle_track.txt"
    write_columns(path, {"time": np.arange(5.0), "tracked": np.zeros(5)})
    with pytest.raises(plot.InputError, match="final"):
        plot.read_columns(path, ["since_end", "tracked", "final"])


# WHOLE RUN
def test_all_plots_from_a_run(tmp_path, capsys):
    spec = make_run(tmp_path)
    out = tmp_path / "doc"
    assert plot.main(["--run", str(spec), "--out", str(out)]) == 0
    for name in plot.PLOTS.values():
        path = out / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000
    assert plot.held_input(spec)["corner"] == "ss_cold"
    assert plot.test_input(spec)["corner"] == "ss_hot"


def test_missing_model_file_fails_and_draws_nothing(tmp_path, capsys):
    spec = make_run(tmp_path)
    (spec / "model" / "ss_hot" / "model_test.txt").unlink()
    out = tmp_path / "doc"
    assert plot.main(["--run", str(spec), "--out", str(out)]) == 1
    assert "model/ss_hot/model_test.txt" in capsys.readouterr().err
    assert not out.exists() or not any(out.iterdir())


def test_missing_bench_folder_fails(tmp_path, capsys):
    spec = make_run(tmp_path, model=())
    assert plot.main(["--run", str(spec), "--out", str(tmp_path / "doc"), "--only", "test_spectrum"]) == 1
    assert "model" in capsys.readouterr().err
