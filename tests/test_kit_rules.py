"""Kit rule script tests"""

import json
import os
import random
import re
import struct
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = Path(__file__).resolve().parent / "cases" / "kit_rules"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KIT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"

RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f",
         "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
RULE_LINE = re.compile(r"^(\S+) = (none|unbounded|above \d+(?:\.\d+)? um|\d+\.\d{3}(?:\d{3})? um) \(([^)]*)\) (pass|fail)$")
VALUE_TOLERANCE = 0.002


# Tools and kit files

@pytest.fixture(scope="module")
def python_exe():
    if not os.access(PYTHON_EXE, os.X_OK):
        pytest.fail(f"no Python with KLayout at {PYTHON_EXE} (set PYTHON_EXE)")
    probe = subprocess.run([PYTHON_EXE, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{PYTHON_EXE} cannot import klayout.db: {probe.stderr.strip()}")
    return PYTHON_EXE


def kit_file(name):
    path = KIT_TECH / name
    if not path.is_file():
        pytest.fail(f"kit file missing: {path}")
    return path


def kit_layers():
    layers = {}
    for properties in ElementTree.parse(kit_file("sg13g2.lyp")).getroot().iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source.split("@")[0].strip()):
            layer, datatype = source.split("@")[0].strip().split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


# GDS writer, kept apart from KLayout so a reader fault cannot hide

def gds_real(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    mantissa = abs(value)
    while mantissa >= 1.0:
        mantissa /= 16.0
        exponent += 1
    while mantissa < 1.0 / 16.0:
        mantissa *= 16.0
        exponent -= 1
    bits = round(mantissa * 2 ** 56)
    if bits >= 2 ** 56:
        bits //= 16
        exponent += 1
    return bytes([(0x80 if value < 0 else 0) | exponent]) + bits.to_bytes(7, "big")


def gds_record(kind, payload=b""):
    return struct.pack(">HH", 4 + len(payload), kind) + payload


def gds_text(kind, text):
    data = text.encode("ascii")
    if len(data) % 2:
        data += b"\0"
    return gds_record(kind, data)


def gds_integers(kind, values, code="i"):
    return gds_record(kind, struct.pack(f">{len(values)}{code}", *values))


def to_dbu(value):
    return int(round(float(value) * 1000.0))


def write_gds(path, cells):
    stamp = [2024, 1, 1, 0, 0, 0] * 2
    data = gds_integers(0x0002, [600], "h") + gds_integers(0x0102, stamp, "h")
    data += gds_text(0x0206, "KITRULES") + gds_record(0x0305, gds_real(1e-3) + gds_real(1e-9))
    for name, content in cells.items():
        data += gds_integers(0x0502, stamp, "h") + gds_text(0x0606, name)
        for (layer, datatype), (x0, y0, x1, y1) in content["boxes"]:
            corners = [x0, y0, x1, y0, x1, y1, x0, y1, x0, y0]
            data += gds_record(0x0800) + gds_integers(0x0D02, [layer], "h")
            data += gds_integers(0x0E02, [datatype], "h")
            data += gds_integers(0x1003, [to_dbu(value) for value in corners]) + gds_record(0x1100)
        for child, x, y in content["refs"]:
            data += gds_record(0x0A00) + gds_text(0x1206, child)
            data += gds_integers(0x1003, [to_dbu(x), to_dbu(y)]) + gds_record(0x1100)
        data += gds_record(0x0700)
    path.write_bytes(data + gds_record(0x0400))


# Case files

def read_case(path):
    cells = {}
    runs = []
    current = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        keyword, rest = words[0], words[1:]
        if keyword == "cell":
            current = cells.setdefault(rest[0], {"boxes": [], "refs": []})
        elif keyword == "box":
            current["boxes"].append((rest[0], tuple(float(value) for value in rest[1:5])))
        elif keyword == "ref":
            current["refs"].append((rest[0], float(rest[1]), float(rest[2])))
        elif keyword == "run":
            runs.append({"args": rest, "expect": {}, "error": None})
        elif keyword in ("expect", "error"):
            if not runs:
                runs.append({"args": [], "expect": {}, "error": None})
            if keyword == "expect":
                runs[-1]["expect"][rest[0]] = (rest[1], rest[2])
            else:
                runs[-1]["error"] = " ".join(rest)
        else:
            raise ValueError(f"{path.name}:{number}: unknown keyword {keyword}")
    return cells, runs


def case_runs():
    params = []
    for path in sorted(CASES.glob("*.txt")):
        _, runs = read_case(path)
        for index in range(len(runs)):
            params.append(pytest.param(path, index, id=f"{path.stem}-{index}" if len(runs) > 1 else path.stem))
    return params


def build_gds(path, tmp_path):
    layers = kit_layers()
    cells, runs = read_case(path)
    for content in cells.values():
        content["boxes"] = [(layers[name if "." in name else f"{name}.drawing"], box)
                            for name, box in content["boxes"]]
    gds = tmp_path / f"{path.stem}.gds"
    write_gds(gds, cells)
    return gds, runs


def run_script(python_exe, gds, args=()):
    command = [python_exe, str(SCRIPT), str(gds), *args]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    print(result.stdout)
    print(result.stderr)
    return result


def parse_rules(stdout):
    figures = {}
    for line in stdout.splitlines():
        if line.split(" = ")[0] in RULES:
            match = RULE_LINE.match(line)
            assert match, f"unparsed rule line: {line}"
            rule, value, _, state = match.groups()
            assert rule not in figures, f"{rule} printed twice"
            figures[rule] = (value, state)
    assert sorted(figures) == sorted(RULES), f"rules printed: {sorted(figures)}"
    return figures


def check_value(rule, printed, expected):
    if expected in ("none", "unbounded"):
        assert printed == expected, f"{rule} = {printed}, expected {expected}"
    elif expected == "above":
        assert printed.startswith("above "), f"{rule} = {printed}, expected no space in range"
    else:
        assert printed.endswith(" um") and not printed.startswith("above"), f"{rule} = {printed}"
        figure = float(printed.split()[0])
        assert figure == pytest.approx(float(expected), abs=VALUE_TOLERANCE), \
            f"{rule} = {figure}, expected {expected}"


# Known answers

@pytest.mark.parametrize("path, index", case_runs())
def test_case(python_exe, tmp_path, path, index):
    gds, runs = build_gds(path, tmp_path)
    run = runs[index]
    result = run_script(python_exe, gds, run["args"])

    if run["error"]:
        assert result.returncode not in (0, 1), "an unusable input must stop the check"
        assert run["error"] in result.stderr
        assert not RULE_LINE.search(result.stdout)
        return

    figures = parse_rules(result.stdout)
    for rule, (value, state) in run["expect"].items():
        check_value(rule, figures[rule][0], value)
        assert figures[rule][1] == state, f"{rule} {figures[rule][1]}, expected {state}"
    for rule in set(RULES) - set(run["expect"]):
        assert figures[rule][1] == "pass", f"{rule} = {figures[rule][0]} fails unexpectedly"

    failing = any(state == "fail" for _, state in figures.values())
    assert result.returncode == (1 if failing else 0)


def test_every_case_has_answers():
    paths = sorted(CASES.glob("*.txt"))
    assert len(paths) >= 30
    covered = set()
    for path in paths:
        _, runs = read_case(path)
        assert runs, f"{path.name} has no expected answer"
        for run in runs:
            assert run["expect"] or run["error"], f"{path.name} has a run with no answer"
            covered.update(run["expect"])
    assert {"LU.b", "M1.e", "M1.f", "M3.e", "M4.f", "TM2.bR"} <= covered


# Unusable inputs

def test_missing_gds_fails(python_exe, tmp_path):
    result = run_script(python_exe, tmp_path / "absent.gds")
    assert result.returncode not in (0, 1)
    assert "no GDS file" in result.stderr


def test_random_bytes_fail(python_exe, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(20240611).randbytes(4096))
    result = run_script(python_exe, garbled)
    assert result.returncode not in (0, 1)
    assert "error:" in result.stderr


def test_random_bytes_after_header_fail(python_exe, tmp_path):
    garbled = tmp_path / "garbled.gds"
    header = gds_integers(0x0002, [600], "h")
    garbled.write_bytes(header + random.Random(7).randbytes(4096))
    result = run_script(python_exe, garbled)
    assert result.returncode not in (0, 1)
    assert "error:" in result.stderr


def test_truncated_gds_fails(python_exe, tmp_path):
    gds, _ = build_gds(CASES / "lub_near.txt", tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    result = run_script(python_exe, gds)
    assert result.returncode not in (0, 1)
    assert "error:" in result.stderr


def test_library_without_cells_fails(python_exe, tmp_path):
    empty = tmp_path / "empty.gds"
    write_gds(empty, {})
    result = run_script(python_exe, empty)
    assert result.returncode not in (0, 1)
    assert "holds no cell" in result.stderr


# Script tables against the kit

def script_tables(python_exe):
    code = ("import json, runpy, sys\n"
            "tables = runpy.run_path(sys.argv[1], run_name='kit_rules')\n"
            "print(json.dumps({name: tables[name] for name in "
            "('LAYERS', 'LATCHUP_LIMIT', 'SPACING_RULES')}))\n")
    result = subprocess.run([python_exe, "-c", code, str(SCRIPT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_layers_match_kit(python_exe):
    tables = script_tables(python_exe)
    layers = kit_layers()
    for name, numbers in tables["LAYERS"].items():
        print(f"{name}: script {numbers}, kit {layers.get(name)}")
        assert layers.get(name) == tuple(numbers), name

    # Check the metals against the kit's stream map too
    stream = {}
    for line in kit_file("sg13g2.map").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#") and words[1].startswith("NET"):
            stream[words[0]] = (int(words[2]), int(words[3]))
    for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]:
        assert stream[metal] == tuple(tables["LAYERS"][f"{metal}.drawing"]), metal


def test_limits_match_kit(python_exe):
    tables = script_tables(python_exe)
    kit = json.loads(kit_file("drc/rule_decks/sg13g2_tech_default.json").read_text())["drc_rules"]
    assert tables["LATCHUP_LIMIT"] == kit["LU_b"]

    names = [row[0] for row in tables["SPACING_RULES"]]
    assert names == RULES[1:]
    for rule, metal, width, run, space in tables["SPACING_RULES"]:
        key = {"M1.e": "M1_e", "M1.f": "M1_f", "TM2.bR": "TM2_bR"}.get(rule, f"Mn_{rule[-1]}")
        print(f"{rule} on {metal}: width {width}, run {run}, space {space}, kit key {key}")
        assert metal == {"TM2.bR": "TopMetal2"}.get(rule, f"Metal{rule[1]}")
        assert (width, run, space) == (kit[f"{key}_w"], kit[f"{key}_cr"], kit[key])
