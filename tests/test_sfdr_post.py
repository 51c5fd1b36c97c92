import math

import numpy as np
import pytest

from analysis import sfdr_post

POINTS = 128
CYCLES = 61


def record(spur_dbc=None):
    n = np.arange(POINTS)
    values = 0.35 * np.sin(2 * np.pi * CYCLES * n / POINTS + 0.4)
    if spur_dbc is not None:
        values += 0.35 * 10 ** (-spur_dbc / 20) * np.sin(2 * np.pi * 3 * CYCLES * n / POINTS + 1.1)
    return values


def write(path, held, reference):
    lines = [" index held reference"]
    lines += [f" {k:.6e} {h:.12e} {r:.12e}" for k, (h, r) in enumerate(zip(held, reference))]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = sfdr_post.main()
    return code, capsys.readouterr().out


# KNOWN ANSWER
def test_third_harmonic_at_70_dbc(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sfdr_samples.txt", record(70.0), record())
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert math.isclose(float(figures["sfdr_dbc"]), 70.0, abs_tol=0.05)
    assert float(figures["floor_dbc"]) > 200


def test_columns_are_not_swapped(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sfdr_samples.txt", record(), record(70.0))
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert "sfdr_dbc" not in out


def test_floor_too_close_to_spurs(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sfdr_samples.txt", record(70.0), record(75.0))
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""


# BAD INPUT
def test_missing_file(tmp_path, monkeypatch, capsys):
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""


@pytest.mark.parametrize("text", [
    "",
    " index held reference\n 0 0.1 nonsense\n",
    " index held\n" + "".join(f" {k} 0.1\n" for k in range(POINTS)),
    " index held reference\n" + "".join(f" {k} 0.1 0.1\n" for k in range(POINTS - 1)),
    " index held reference\n" + "".join(f" {k} nan 0.1\n" for k in range(POINTS)),
])
def test_garbled_file(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "sfdr_samples.txt").write_text(text)
    code, out = run(tmp_path, monkeypatch, capsys)
    assert code != 0
    assert out == ""
