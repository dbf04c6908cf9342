"""Register and filter transient post tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from neefil import post

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "cosim"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (-?[0-9.]+(?:e[-+][0-9]+)?)")

# Figures of the case, as tests/cases/make_cases.py builds it
F0 = 2.5e6
EDGE = 451e-9
VCM = 0.45
WANTED_V = 0.025
REJECTION_DB = 24.5
SETTLE_CM_US = 0.4 * math.log(40.0 / 17.0)
SETTLE_ENVELOPE_US = 0.05 * math.log(0.030 / (0.01 * WANTED_V))

# Allowed error by figure
TOLERANCES = {
    "rejection_db": 0.005,
    "settle_us": 0.001,
    "settle_cm_us": 0.001,
    "settle_envelope_us": 0.001,
    "cm_excursion_mv": 0.001,
    "switch_ns": 0.01,
}


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"malformed line '{line}'"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = float(match[2])
    return figures


def run(folder, capsys):
    code = post.main(["cosim", "--dir", str(folder)])
    output = capsys.readouterr()
    return code, output.out, output.err


def copy_case(tmp_path):
    folder = tmp_path / "cosim"
    shutil.copytree(CASE, folder)
    (folder / "expected.txt").unlink()
    return folder


def change_table(folder, change):
    # Rewrite the data file in the layout of ngspice wrdata after changing its table
    path = folder / "cosim.dat"
    names, table = post.read_wrdata(path, "time")
    change(names, table)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def change_setting(folder, key, value):
    path = folder / "cosim.txt"
    text = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", path.read_text())
    path.write_text(text)


def column(names, name):
    return names.index(name)


def after_edge(table):
    return table[:, 0] >= EDGE


# Known answers

def test_case_figures(capsys):
    code, out, err = run(CASE, capsys)
    assert code == 0, err
    assert err == ""
    figures = parse_figures(out)
    expected = parse_figures((CASE / "expected.txt").read_text())
    assert list(figures) == list(expected)
    for name, value in expected.items():
        limit = TOLERANCES.get(name, 0.0)
        assert abs(figures[name] - value) <= limit, f"{name} = {figures[name]}, expected {value}"


def test_case_matches_its_closed_form(capsys):
    _, out, _ = run(CASE, capsys)
    figures = parse_figures(out)
    assert figures["rejection_db"] == pytest.approx(REJECTION_DB, abs=0.005)
    assert figures["settle_cm_us"] == pytest.approx(SETTLE_CM_US, abs=0.001)
    assert figures["settle_envelope_us"] == pytest.approx(SETTLE_ENVELOPE_US, abs=0.001)
    assert figures["settle_us"] == figures["settle_cm_us"]


def test_blocker_doubled(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Add the blocker again, in phase, after the edge
    def double(names, table):
        phase = 2.0 * math.pi * F0 * table[:, 0]
        blocker = WANTED_V * 10.0 ** (-REJECTION_DB / 20.0) * np.sin(16.0 * phase - 0.9)
        table[:, column(names, "out")] += np.where(after_edge(table), blocker, 0.0)

    change_table(folder, double)
    code, out, err = run(folder, capsys)
    assert code == 0, err
    rejection = parse_figures(out)["rejection_db"]
    assert rejection == pytest.approx(REJECTION_DB - 20.0 * math.log10(2.0), abs=0.005)


def test_envelope_settles_last(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Hold the common mode 3 mV under vcm throughout
    def steady_cm(names, table):
        table[:, column(names, "cm")] = table[:, column(names, "reference")] - 0.003

    change_table(folder, steady_cm)
    code, out, err = run(folder, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["settle_cm_us"] == 0.0
    assert figures["cm_excursion_mv"] == pytest.approx(3.0, abs=0.001)
    assert figures["settle_us"] == pytest.approx(SETTLE_ENVELOPE_US, abs=0.001)


def test_common_mode_above_vcm(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Mirror the common mode about vcm
    def mirror(names, table):
        reference = table[:, column(names, "reference")]
        table[:, column(names, "cm")] = 2.0 * reference - table[:, column(names, "cm")]

    change_table(folder, mirror)
    code, out, err = run(folder, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["settle_cm_us"] == pytest.approx(SETTLE_CM_US, abs=0.001)
    assert figures["cm_excursion_mv"] == pytest.approx(43.0, abs=0.001)


def test_pins_read_in_order(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Expect the loaded word with its bits reversed, 100000
    change_setting(folder, "en_loaded", 32)
    code, out, err = run(folder, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["en_before"] == 8 and figures["en_after"] == 1
    assert figures["pin_errors"] == 2


def test_glitch_before_edge(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Pulse fine1 high for 10 ns while the register is in reset
    def glitch(names, table):
        time = table[:, 0]
        table[:, column(names, "v(fine1)")] = np.where((time > 200e-9) & (time < 210e-9), 1.2,
                                                       table[:, column(names, "v(fine1)")])

    change_table(folder, glitch)
    code, out, err = run(folder, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["fine_before"] == 8 and figures["fine_after"] == 8
    assert figures["pin_errors"] == 1


def test_late_pin(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Delay the rise of en0 by 30 ns, beyond the switching window
    def delay(names, table):
        table[:, column(names, "v(en0)")] = np.interp(table[:, 0], [EDGE + 33e-9, EDGE + 37e-9],
                                                      [1e-7, 1.2 - 3e-5])

    change_table(folder, delay)
    code, out, err = run(folder, capsys)
    assert code == 0, err
    figures = parse_figures(out)
    assert figures["switch_ns"] == pytest.approx(35.0, abs=0.5)
    assert figures["pin_errors"] == 1


def test_settles_inside_window(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # Slow the common mode to a 1 us time constant
    def slow(names, table):
        time = table[:, 0]
        decay = 0.040 * np.exp(-(time - EDGE) / 1e-6)
        table[:, column(names, "cm")] = VCM - 0.003 - np.where(after_edge(table), decay, 0.0)

    change_table(folder, slow)
    code, out, err = run(folder, capsys)
    assert code == 1 and out == ""
    assert "inside the analysis window" in err


def test_common_mode_never_settles(tmp_path, capsys):
    folder = copy_case(tmp_path)

    # End the common mode 25 mV under vcm
    def offset(names, table):
        table[:, column(names, "cm")] = np.where(after_edge(table), VCM - 0.025, VCM - 0.003)

    change_table(folder, offset)
    code, out, err = run(folder, capsys)
    assert code == 1 and out == ""
    assert "never settles" in err and "cosim.dat" in err


def test_load_edge_after_window(tmp_path, capsys):
    folder = copy_case(tmp_path)
    change_setting(folder, "load_edge", "1.5e-06")
    code, out, err = run(folder, capsys)
    assert code == 1 and out == ""
    assert "analysis window" in err


# Bad input

def damage_data(folder, kind):
    path = folder / "cosim.dat"
    lines = path.read_text().splitlines()
    if kind == "missing data":
        path.unlink()
        return
    if kind == "empty data":
        lines = []
    elif kind == "headerless":
        lines = lines[1:]
    elif kind == "truncated":
        lines[5] = lines[5][:40]
    elif kind == "garbled":
        tokens = lines[5].split()
        tokens[1] = tokens[1][:4] + "x" + tokens[1][5:]
        lines[5] = " ".join(tokens)
    elif kind == "nan":
        tokens = lines[5].split()
        tokens[2] = "nan"
        lines[5] = " ".join(tokens)
    elif kind == "column missing":
        lines = [" ".join(line.split()[:-1]) for line in lines]
    elif kind == "columns swapped":
        swap = {"v(en5)": "v(en0)", "v(en0)": "v(en5)"}
        lines[0] = " " + " ".join(swap.get(name, name) for name in lines[0].split())
    path.write_text("\n".join(lines) + ("\n" if lines else ""))


@pytest.mark.parametrize("kind", ["missing data", "empty data", "headerless", "truncated", "garbled",
                                  "nan", "column missing", "columns swapped"])
def test_bad_data_file(kind, tmp_path, capsys):
    folder = copy_case(tmp_path)
    damage_data(folder, kind)
    code, out, err = run(folder, capsys)
    assert code == 1 and out == ""
    assert "cosim.dat" in err


@pytest.mark.parametrize("kind, text", [
    ("missing settings", None),
    ("empty settings", ""),
    ("no key", "f0 = 2.5e6\nperiods = 8\norder = 16\n"),
    ("garbled", "f0 : 2.5e6\n"),
    ("fractional word", "en_reset = 8.5"),
    ("word too wide", "fine_loaded = 16"),
    ("no supply", "vdd = 0"),
])
def test_bad_settings_file(kind, text, tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "cosim.txt"
    if text is None:
        path.unlink()
    elif "=" in text and "\n" not in text:
        key, value = text.split(" = ")
        change_setting(folder, key, value)
    else:
        path.write_text(text)
    code, out, err = run(folder, capsys)
    assert code == 1 and out == ""
    assert "cosim.txt" in err


def test_module_command(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(CASE))
    result = subprocess.run([sys.executable, "-m", "neefil.post", "cosim"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert parse_figures(result.stdout)["en_after"] == 1

    # An empty folder must give a non-zero exit and a message
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "neefil.post", "cosim"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert "cosim.txt: file not found" in result.stderr
