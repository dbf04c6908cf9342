"""Bench post-processing tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from neefil import post
from neefil.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FIGURE_LINE = re.compile(r"([a-z0-9_]+) = (-?[0-9.]+(?:e[-+][0-9]+)?)")

# Absolute or relative limit by figure name
TOLERANCES = [
    (r"fc_.*|fc_low_khz|fc_high_mhz", "relative", 1e-3),
    (r"overlap_min_pct", "absolute", 0.1),
    (r"fine_step_m(ax|in)_pct", "absolute", 0.15),
    (r"step_err.*", "absolute", 0.15),
    (r"step_worst", "absolute", 0.0),
    (r"gain_.*_db", "absolute", 1e-3),
    (r"peak_db", "absolute", 2e-3),
    (r"q_c[0-9]+_f[0-9]+", "relative", 1e-4),
    (r"rejection_min_db", "absolute", 0.01),
    (r"hd[23]_dbc|dr_db|rejection_db", "absolute", 0.01),
    (r"vout_pp_mv|vn_uv", "relative", 1e-3),
    (r"vn_.*_uv|share_.*_pct", "absolute", 1e-3),
    (r"generators", "absolute", 0.0),
    (r"(settle|recovery)_.*us", "absolute", 0.02),
    (r"(en|fine)_(before|after)|pin_errors", "absolute", 0.0),
    (r"cm_excursion_mv|switch_ns", "absolute", 1e-3),
]

# Data file damaged in each bench
TARGETS = {
    "ac": "ac_c7_f15.dat",
    "steps": "steps_c3.dat",
    "gain": "gain_c0_f0.dat",
    "hd3": "hd3.dat",
    "main": "main.dat",
    "noise": "noise.dat",
    "noise_budget": "budget.txt",
    "startup": "startup_c10.dat",
    "presets": "presets_c10_rail1.dat",
    "cosim": "cosim.dat",
}

# Benches that take every file they find: the worst figure, and one that a damaged file leaves
SETTLING = {
    "startup": ("settle_us", "settle_c0_us"),
    "presets": ("recovery_us", "recovery_c0_rail0_us"),
}


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.fullmatch(line)
        assert match, f"malformed line '{line}'"
        assert match[1] not in figures, f"{match[1]} printed twice"
        figures[match[1]] = float(match[2])
    return figures


def assert_matches(figures, expected):
    assert list(figures) == list(expected)
    for name, value in expected.items():
        kind, limit = next((kind, limit) for pattern, kind, limit in TOLERANCES
                           if re.fullmatch(pattern, name))
        allowed = limit * abs(value) if kind == "relative" else limit
        assert abs(figures[name] - value) <= allowed, f"{name} = {figures[name]}, expected {value}"


def expected_figures(bench):
    return parse_figures((CASES / bench / "expected.txt").read_text())


def run(arguments, capsys):
    code = post.main(arguments)
    output = capsys.readouterr()
    return code, output.out, output.err


def copy_case(bench, folder):
    target = folder / bench
    shutil.copytree(CASES / bench, target)
    (target / "expected.txt").unlink()
    return target


def damage(path, kind):
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
        return
    if kind == "empty":
        lines = []
    elif kind == "headerless":
        lines = lines[1:]
    elif kind == "truncated":
        lines[5] = lines[5][:20]
    elif kind == "garbled":
        tokens = lines[5].split()
        tokens[1] = tokens[1][:4] + "x" + tokens[1][5:]
        lines[5] = " ".join(tokens)
    elif kind == "nan":
        tokens = lines[5].split()
        tokens[1] = "nan"
        lines[5] = " ".join(tokens)
    path.write_text("\n".join(lines) + ("\n" if lines else ""))


# Known answers

@pytest.mark.parametrize("bench", list(post.BENCHES))
def test_bench_figures(bench, capsys):
    code, out, err = run([bench, "--dir", str(CASES / bench)], capsys)
    assert code == 0, err
    assert err == ""
    assert_matches(parse_figures(out), expected_figures(bench))


def test_ac_keeps_gain_sign(capsys):
    _, out, _ = run(["ac", "--dir", str(CASES / "ac")], capsys)
    figures = parse_figures(out)
    assert figures["gain_top_db"] == pytest.approx(0.31, abs=2e-3)
    assert figures["gain_bottom_db"] == pytest.approx(-0.42, abs=2e-3)


def test_ac_bottom_cutoff_unloaded(capsys):
    _, out, _ = run(["ac", "--dir", str(CASES / "ac")], capsys)
    figures = parse_figures(out)

    # The unloaded sweep is 5 % faster with Q = 0.74, so its cutoff is not the loaded one
    assert figures["fc_low_unloaded_khz"] == pytest.approx(70.12, rel=2e-3)
    assert figures["fc_low_khz"] == pytest.approx(64.0, rel=2e-3)


def test_ac_rejection_from_lowest_quality(capsys):
    _, out, _ = run(["ac", "--dir", str(CASES / "ac")], capsys)
    figures = parse_figures(out)

    # Code 3, fine 0 has Q = 0.62, below the Butterworth's 24.08 dB at every other code
    assert figures["rejection_min_db"] == pytest.approx(21.67, abs=0.02)
    assert figures["q_c3_f0"] == pytest.approx(0.62, rel=1e-4)
    assert figures["q_c9_f15"] == pytest.approx(0.85, rel=1e-4)


def test_steps_worst_index(capsys):
    _, out, _ = run(["steps", "--dir", str(CASES / "steps")], capsys)
    figures = parse_figures(out)
    assert figures["step_worst"] == 4
    assert figures["step_err_pct"] == pytest.approx(6.304, abs=0.1)


def test_gain_keeps_sign_and_code(capsys):
    _, out, _ = run(["gain", "--dir", str(CASES / "gain")], capsys)
    figures = parse_figures(out)
    assert figures["gain_top_db"] == pytest.approx(0.27, abs=2e-3)
    assert figures["gain_bottom_db"] == pytest.approx(-0.44, abs=2e-3)
    assert figures["fc_c0_f0_hz"] < figures["fc_c10_f15_hz"] / 100


def test_noise_budget_misses_a_generator(tmp_path, capsys):
    folder = copy_case("noise_budget", tmp_path)
    path = folder / "budget.txt"
    lines = [line for line in path.read_text().splitlines() if "rinp" not in line]
    path.write_text("\n".join(lines) + "\n")
    code, out, err = run(["noise_budget", "--dir", str(folder)], capsys)
    assert code == 1 and out == ""
    assert "generators add up to" in err


def test_directory_from_environment(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "noise"))
    monkeypatch.chdir(tmp_path)
    code, out, _ = run(["noise"], capsys)
    assert code == 0
    assert_matches(parse_figures(out), expected_figures("noise"))

    # Fall back to the current folder
    monkeypatch.delenv("SIGNOFF_DIR")
    monkeypatch.chdir(CASES / "hd3")
    code, out, _ = run(["hd3"], capsys)
    assert code == 0
    assert_matches(parse_figures(out), expected_figures("hd3"))


def test_module_command(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(CASES / "startup"))
    result = subprocess.run([sys.executable, "-m", "neefil.post", "startup"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert_matches(parse_figures(result.stdout), expected_figures("startup"))

    # A missing file must give a non-zero exit and a message
    result = subprocess.run([sys.executable, "-m", "neefil.post", "hd3", "--dir", str(tmp_path)],
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "hd3.txt: file not found" in result.stderr
    assert result.stdout == ""


def test_reads_ngspice_layout(tmp_path):
    # Lines as written by ngspice 45 with wr_singlescale and wr_vecnames
    path = tmp_path / "wr_ac.dat"
    path.write_text(
        " frequency       v(b)            v(b)           \n"
        " 1.00000000e+03  9.99960523e-01 -6.28293727e-03 \n"
        " 3.16227766e+03  9.99605372e-01 -1.98613356e-02 \n"
        " 1.00000000e+04  9.96067682e-01 -6.25847783e-02 \n")
    names, table = post.read_wrdata(path, "frequency", columns=3)
    assert names == ["frequency", "v(b)", "v(b)"]
    assert table.shape == (3, 3)
    assert table[1, 0] == 3.16227766e3
    assert table[2, 2] == -6.25847783e-2


# Bad input

@pytest.mark.parametrize("kind", ["missing", "empty", "headerless", "truncated", "garbled", "nan"])
@pytest.mark.parametrize("bench", list(post.BENCHES))
def test_bad_data_file(bench, kind, tmp_path, capsys):
    folder = copy_case(bench, tmp_path)

    # Startup takes whatever files are there, so only an empty set is missing data
    if bench in SETTLING and kind == "missing":
        for path in folder.glob(f"{bench}_*.dat"):
            path.unlink()
        code, out, err = run([bench, "--dir", str(folder)], capsys)
        assert code == 1
        assert f"no {bench}_*.dat" in err and out == ""
        return

    damage(folder / TARGETS[bench], kind)
    code, out, err = run([bench, "--dir", str(folder)], capsys)
    assert code == 1
    assert TARGETS[bench] in err
    if bench in SETTLING:
        worst, other = SETTLING[bench]
        assert worst not in parse_figures(out)
        assert other in parse_figures(out)
    else:
        assert out == ""


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled", "nan", "no key"])
@pytest.mark.parametrize("bench, settings", [("hd3", "hd3.txt"), ("noise", "noise.txt")])
def test_bad_settings_file(bench, settings, kind, tmp_path, capsys):
    folder = copy_case(bench, tmp_path)
    path = folder / settings
    text = path.read_text()
    if kind == "missing":
        path.unlink()
    else:
        path.write_text({
            "empty": "",
            "garbled": text.replace("=", ":", 1),
            "nan": re.sub(r"= .*", "= nan", text, count=1),
            "no key": "\n".join(text.splitlines()[1:]) + "\nvdd = 1.2\n",
        }[kind])
    code, out, err = run([bench, "--dir", str(folder)], capsys)
    assert code == 1
    assert settings in err
    assert out == ""


def test_startup_never_settles(tmp_path, capsys):
    folder = copy_case("startup", tmp_path)
    shutil.copy(CASES / "bad" / "startup_never.dat", folder)
    code, out, err = run(["startup", "--dir", str(folder)], capsys)
    assert code == 1
    assert "startup_never.dat" in err and "never settles" in err
    figures = parse_figures(out)
    expected = expected_figures("startup")
    expected.pop("settle_us")
    assert_matches(figures, expected)


def test_ac_file_of_real_vectors(tmp_path, capsys):
    folder = copy_case("ac", tmp_path)
    path = folder / "ac_c2_f0.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(outp,outn)    v(outp,outn)", "vdb(outp)       vp(outp)    ")
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run(["ac", "--dir", str(folder)], capsys)
    assert code == 1
    assert "real and imaginary" in err


def test_transient_file_given_for_ac(tmp_path, capsys):
    folder = copy_case("ac", tmp_path)
    path = folder / "ac_c0_f0.dat"
    path.write_text(path.read_text().replace("frequency", "time     ", 1))
    code, _, err = run(["ac", "--dir", str(folder)], capsys)
    assert code == 1
    assert "'frequency' expected" in err


def test_extra_column_fails(tmp_path):
    path = tmp_path / "hd3.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1 1 2\n")
    with pytest.raises(MeasureError, match="3 columns, 2 expected"):
        post.read_wrdata(path, "time", columns=2)


def test_missing_folder(tmp_path, capsys):
    code, _, err = run(["noise", "--dir", str(tmp_path / "nowhere")], capsys)
    assert code == 1
    assert "no such folder" in err


def test_unknown_bench(capsys):
    with pytest.raises(SystemExit) as stop:
        post.main(["power"])
    assert stop.value.code == 2
