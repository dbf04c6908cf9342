"""Mirror array bench figures"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from neefil import measure
from neefil.measure import MeasureError
from neefil.post import read_wrdata

COARSE_CODES = range(11)
STEP_RATIO = 1.618
SIDES = ("ioutp", "ioutn")


def read_currents(path):
    """Output current of both sides together, in A, from one code's file."""
    names, table = read_wrdata(path, "v-sweep", columns=3)
    if tuple(names[1:]) != SIDES:
        raise MeasureError(f"{path}: columns {' '.join(names[1:])}, {' '.join(SIDES)} expected")
    if table.shape[0] != 1:
        raise MeasureError(f"{path}: {table.shape[0]} rows, one operating point expected")
    sides = table[0, 1:]
    if np.any(sides <= 0.0):
        raise MeasureError(f"{path}: an output sinks no current ({sides[0]:.4g} A, {sides[1]:.4g} A)")
    return float(np.sum(sides))


def read_transfer(path):
    """Frequency and complex transfer from the ac file."""
    names, table = read_wrdata(path, "frequency", columns=3)
    if names[1] != names[2]:
        raise MeasureError(f"{path}: columns '{names[1]}' and '{names[2]}' are not the real and "
                           f"imaginary parts of one vector")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def figures(folder):
    """The bench's figures as (name, value) pairs."""
    folder = Path(folder)
    currents = []
    for code in COARSE_CODES:
        path = folder / f"array_c{code}.dat"
        try:
            currents.append(read_currents(path))
        except MeasureError as error:
            raise MeasureError(f"code {code}: {error}") from None
    error, index = measure.step_error_pct(currents, STEP_RATIO)
    path = folder / "array_ac.dat"
    freq, transfer = read_transfer(path)
    try:
        pole = measure.cutoff(freq, transfer)
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None
    return [
        ("step_err_pct", error),
        ("step_worst", index),
        ("pole_mhz", pole / 1e6),
        ("iout_c0_ua", currents[0] * 1e6),
        ("iout_c10_ua", currents[-1] * 1e6),
    ]


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not math.isfinite(value):
        raise MeasureError(f"non-finite figure {value}")
    return f"{value:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m neefil.array_post",
        description="Print the mirror array bench's figures from the files its deck wrote.")
    parser.add_argument("--dir", type=Path, default=None,
                        help="folder of the data files (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no such folder")
        lines = [f"{name} = {_format(value)}" for name, value in figures(folder)]
    except MeasureError as error:
        print(f"neefil.array_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
