"""SFDR of the held record and of the linear reference written by tb/sfdr.sp."""

import os
import sys

import numpy as np

from analysis.spectrum import metrics

CYCLES = 61
POINTS = 128
FLOOR_MARGIN_DB = 10.0


def read_samples(path):
    """Columns held and reference of a wrdata file with vector names in its first line."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = lines[0]
    if "held" not in header or "reference" not in header:
        raise ValueError(f"{path} has no held and reference columns")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if rows.ndim != 2 or rows.shape != (POINTS, len(header)):
        raise ValueError(f"{path} does not hold {POINTS} rows of {len(header)} columns")
    held = rows[:, header.index("held")]
    reference = rows[:, header.index("reference")]
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(reference))):
        raise ValueError(f"{path} holds a value that is not finite")
    return held, reference


def figures(held, reference):
    sfdr = metrics(held, CYCLES)["sfdr_dbc"]
    floor = metrics(reference, CYCLES)["sfdr_dbc"]
    return sfdr, floor


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "sfdr_samples.txt")
    try:
        held, reference = read_samples(path)
        sfdr, floor = figures(held, reference)
    except (OSError, ValueError) as error:
        print(f"sfdr_post: {error}", file=sys.stderr)
        return 1

    # The circuit's spurs are only believed when the reference lies well under them.
    if floor < sfdr + FLOOR_MARGIN_DB:
        print(f"sfdr_post: numerical floor {floor:.1f} dBc is not {FLOOR_MARGIN_DB:.0f} dB "
              f"under the spurs at {sfdr:.1f} dBc", file=sys.stderr)
        return 1
    print(f"sfdr_dbc = {sfdr:.2f}")
    print(f"floor_dbc = {floor:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
