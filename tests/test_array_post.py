"""Tests of the mirror array bench's figures (neefil.array_post)"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from neefil import array_post
from neefil.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
POLE_HZ = 50e6
# output current of both sides at code 0, golden-ratio steps above it
BASE_A = 0.8e-6


def _number(value):
    return f"{value:.8e}"


def write_case(folder, currents, pole_hz=POLE_HZ):
    """Files as the deck's wrdata writes them: one per code, and the ac transfer."""
    for code, total in enumerate(currents):
        rows = [" v-sweep         ioutp           ioutn          ",
                f" {_number(0.35)}  {_number(total * 0.49)}  {_number(total * 0.51)} "]
        (folder / f"array_c{code}.dat").write_text("\n".join(rows) + "\n")
    freq = np.logspace(4, 10, 301)
    transfer = 0.7 / (1 + 1j * freq / pole_hz)
    rows = [" frequency       transfer        transfer       "]
    rows += [f" {_number(f)}  {_number(t.real)}  {_number(t.imag)} " for f, t in zip(freq, transfer)]
    (folder / "array_ac.dat").write_text("\n".join(rows) + "\n")


def golden(errors=None):
    currents = [BASE_A * 1.618 ** code for code in range(11)]
    for code, factor in (errors or {}).items():
        currents[code] *= factor
    return currents


def test_known_answer(tmp_path):
    # code 7 carries 3 % more, so the step from 6 to 7 is 3 % long and the next 2.9 % short
    write_case(tmp_path, golden({7: 1.03}))
    figures = dict(array_post.figures(tmp_path))
    assert figures["step_err_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["step_worst"] == 6
    # the pole is read 3 dB under the level at a tenth of itself, which puts a single
    # pole at 1/sqrt(0.98) of its corner
    assert figures["pole_mhz"] == pytest.approx(POLE_HZ / 1e6 / math.sqrt(0.98), rel=1e-3)
    assert figures["iout_c0_ua"] == pytest.approx(BASE_A * 1e6, rel=1e-6)
    assert figures["iout_c10_ua"] == pytest.approx(BASE_A * 1.618 ** 10 * 1e6, rel=1e-6)


def test_factor_two_error_is_caught(tmp_path):
    # one weight left off: code 3 carries half its current
    write_case(tmp_path, golden({3: 0.5}))
    figures = dict(array_post.figures(tmp_path))
    assert figures["step_err_pct"] == pytest.approx(100.0, abs=1e-6)
    assert figures["step_worst"] == 3
    assert figures["step_err_pct"] > 8


@pytest.mark.parametrize("damage", ["missing", "garbled", "cut", "no_current", "two_rows", "renamed"])
def test_bad_input_fails(tmp_path, damage):
    write_case(tmp_path, golden())
    path = tmp_path / "array_c4.dat"
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(text.replace("e-0", "x-0", 1))
    elif damage == "cut":
        path.write_text(text[: len(text) // 2 + 20])
    elif damage == "no_current":
        header, row = text.splitlines()
        values = row.split()
        path.write_text(f"{header}\n {values[0]}  {_number(0.0)}  {values[2]}\n")
    elif damage == "two_rows":
        path.write_text(text + text.splitlines()[1] + "\n")
    elif damage == "renamed":
        path.write_text(text.replace("ioutn", "ioutx"))
    with pytest.raises(MeasureError, match="code 4"):
        array_post.figures(tmp_path)


def test_missing_ac_fails(tmp_path):
    write_case(tmp_path, golden())
    (tmp_path / "array_ac.dat").unlink()
    with pytest.raises(MeasureError, match="array_ac.dat"):
        array_post.figures(tmp_path)


def test_command_line(tmp_path):
    write_case(tmp_path, golden({2: 1.05}))
    done = subprocess.run([sys.executable, "-m", "neefil.array_post", "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert set(lines) == {"step_err_pct", "step_worst", "pole_mhz", "iout_c0_ua", "iout_c10_ua"}
    assert math.isclose(float(lines["step_err_pct"]), 5.0, abs_tol=1e-4)
    (tmp_path / "array_c9.dat").unlink()
    done = subprocess.run([sys.executable, "-m", "neefil.array_post", "--dir", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 1
    assert "code 9" in done.stderr
    assert done.stdout == ""
