"""Datasheet plots from the folders of a sign-off run."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from analysis.spectrum import bin_power, folded_bin, metrics  # noqa: E402

SAMPLE_RATE = 100e6
HELD_POINTS = 128
HELD_CYCLES = 61
TEST_POINTS = 128
TEST_CYCLES = 3903
DECIMATION = 64
SETTLE_LIMIT_MV = 1.0
PAD_CORNER = "tt"
FLOOR_DB = -160.0

PLOTS = {
    "held_spectrum": "held_spectrum.png",
    "track_settling": "track_settling.png",
    "pad_settling": "pad_settling.png",
    "test_spectrum": "test_spectrum.png",
}


class InputError(Exception):
    pass


# READING

def require(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"missing file {path}")
    return path


def corner_folders(spec, bench):
    folder = Path(spec) / bench
    corners = sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []
    if not corners:
        raise InputError(f"missing folder {folder} or it holds no corner")
    return corners


def read_columns(path, names):
    """Named columns of a wrdata file whose first line holds the vector names."""
    path = require(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise InputError(f"{path} holds no waveform")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise InputError(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise InputError(f"{path} holds a value that is not a number") from error
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise InputError(f"{path} is garbled")
    return {name: rows[:, header.index(name)] for name in names}


def read_record(path, points):
    """Last column of a one- or two-column text of samples, with or without a header."""
    path = require(path)
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or line.lstrip().startswith(("#", "*")):
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            if values:
                raise InputError(f"{path} line {number} is not a number") from None
            continue
        if len(numbers) > 2:
            raise InputError(f"{path} line {number} has more than two columns")
        values.append(numbers[-1])
    record = np.array(values)
    if record.size != points or not np.all(np.isfinite(record)):
        raise InputError(f"{path} does not hold {points} finite samples")
    return record


# SPECTRA

def spectrum_dbc(samples, cycles):
    """Bin powers against the fundamental in dB, DC left out, and the SFDR."""
    power = bin_power(samples)
    carrier = power[folded_bin(cycles, len(samples))]
    floor = carrier * 10 ** (FLOOR_DB / 10)
    return 10 * np.log10(np.maximum(power[1:], floor) / carrier), metrics(samples, cycles)["sfdr_dbc"]


def worst_corner(records, cycles):
    """Corner of lowest SFDR among corner -> samples, with that SFDR."""
    figures = {corner: metrics(samples, cycles)["sfdr_dbc"] for corner, samples in records.items()}
    corner = min(figures, key=figures.get)
    return corner, figures[corner]


# INPUTS

def held_input(spec):
    records = {}
    references = {}
    for folder in corner_folders(spec, "sfdr"):
        columns = read_columns(folder / "sfdr_samples.txt", ["held", "reference"])
        if columns["held"].size != HELD_POINTS:
            raise InputError(f"{folder / 'sfdr_samples.txt'} does not hold {HELD_POINTS} samples")
        records[folder.name] = columns["held"]
        references[folder.name] = columns["reference"]
    corner, _ = worst_corner(records, HELD_CYCLES)
    return {"corner": corner, "held": records[corner], "reference": references[corner]}


def settling_input(spec):
    return {folder.name: read_columns(folder / "settle_track.txt", ["since_end", "tracked", "final"])
            for folder in corner_folders(spec, "settle")}


def pads_input(spec):
    folder = Path(spec) / "pads" / PAD_CORNER
    return read_columns(folder / "pads_waveform.txt", ["time", "padp", "padn", "tvalid"])


def test_input(spec):
    records = {folder.name: read_record(folder / "model_test.txt", TEST_POINTS)
               for folder in corner_folders(spec, "model")}
    corner, _ = worst_corner(records, TEST_CYCLES)
    return {"corner": corner, "samples": records[corner]}


INPUTS = {
    "held_spectrum": held_input,
    "track_settling": settling_input,
    "pad_settling": pads_input,
    "test_spectrum": test_input,
}


# DRAWING

def spectrum_figure(frequency, top, xlabel, title, series, path, run):
    """Stems of each (levels, label, color, marker) over frequency, from the floor up."""
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for levels, label, color, marker in series:
        axes.vlines(frequency, FLOOR_DB, levels, color=color, linewidth=1.2)
        axes.plot(frequency, levels, marker, color=color, markersize=3, label=label)
    axes.set_ylim(FLOOR_DB - 5, 10)
    axes.set_xlim(0, top)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("Power (dBc)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=8, loc="upper left")
    axes.grid(alpha=0.3)
    save(figure, path, run)


def draw_held_spectrum(data, path, run):
    held, sfdr = spectrum_dbc(data["held"], HELD_CYCLES)
    reference, _ = spectrum_dbc(data["reference"], HELD_CYCLES)
    frequency = np.arange(1, held.size + 1) * SAMPLE_RATE / HELD_POINTS / 1e6
    title = (f"Held spectrum at {data['corner']}, {HELD_CYCLES} cycles in {HELD_POINTS} samples, "
             f"SFDR {sfdr:.1f} dBc")
    spectrum_figure(frequency, SAMPLE_RATE / 2e6, "Frequency (MHz)", title,
                    [(reference, "linear reference (numerical floor)", "0.7", "s"),
                     (held, "held samples", "C0", "o")], path, run)


def draw_track_settling(data, path, run):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    for corner, columns in sorted(data.items()):
        since_end = columns["since_end"] * 1e9
        final = columns["final"]

        # From the input step to the end of the track phase
        start = int(np.argmax(final != final[0])) if np.any(final != final[0]) else 0
        keep = (np.arange(final.size) >= start) & (since_end <= 0)
        error = np.abs(columns["tracked"] - final)[keep] * 1e3
        axes.semilogy(since_end[keep], np.maximum(error, 1e-4), label=corner, linewidth=1)
    axes.axhline(SETTLE_LIMIT_MV, color="k", linestyle="--", linewidth=0.8, label="limit")
    axes.set_ylim(1e-3, 2e3)
    axes.set_xlabel("Time to the end of the track phase (ns)")
    axes.set_ylabel("|tracked - final| (mV)")
    axes.set_title("Track settling of a 1 V differential step", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(figure, path, run)


def draw_pad_settling(data, path, run):
    time = data["time"] * 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    valid = data["tvalid"] > 0.5 * np.max(data["tvalid"])
    axes.fill_between(time, 0, 1, where=valid, transform=axes.get_xaxis_transform(),
                      color="0.9", label="tvalid high")
    axes.plot(time, data["padp"], label="padp", linewidth=1)
    axes.plot(time, data["padn"], label="padn", linewidth=1)
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Pad voltage (V)")
    axes.set_title(f"Pads into 20 pF at {PAD_CORNER}, test mode entry and a full-scale step", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, path, run)


def draw_test_spectrum(data, path, run):
    levels, sfdr = spectrum_dbc(data["samples"], TEST_CYCLES)
    rate = SAMPLE_RATE / DECIMATION
    frequency = np.arange(1, levels.size + 1) * rate / TEST_POINTS / 1e3
    title = (f"Test-mode spectrum at {data['corner']}, {TEST_POINTS} samples decimated by "
             f"{DECIMATION}, SFDR {sfdr:.1f} dBc")
    spectrum_figure(frequency, rate / 2e3, "Frequency at the pads (kHz)", title,
                    [(levels, "pad difference (model)", "C1", "o")], path, run)


DRAW = {
    "held_spectrum": draw_held_spectrum,
    "track_settling": draw_track_settling,
    "pad_settling": draw_pad_settling,
    "test_spectrum": draw_test_spectrum,
}


def save(figure, path, run):
    parts = Path(run).parts
    source = Path(*parts[parts.index("build"):]) if "build" in parts else Path(run)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "scripts/plot_datasheet.py", "Source": str(source)})
    plt.close(figure)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/track_hold/spec",
                        help="spec folder of a sign-off run, with BENCH/CORNER folders")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--only", action="append", choices=sorted(PLOTS),
                        help="make only this plot (may be repeated)")
    args = parser.parse_args(argv)
    names = args.only or list(PLOTS)

    # Every input is read before anything is drawn, so a missing one leaves no plot behind.
    try:
        data = {name: INPUTS[name](args.run) for name in names}
    except (InputError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name in names:
        path = Path(args.out) / PLOTS[name]
        DRAW[name](data[name], path, args.run)
        print(f"plot_datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
