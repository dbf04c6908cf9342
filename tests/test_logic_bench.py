"""Logic bench count parsing tests"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"
DRIVER = ROOT / "rtl" / "logic_bench.py"

specification = importlib.util.spec_from_file_location("logic_bench", DRIVER)
logic_bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(logic_bench)

# Checks and failures of each readable bench log
COUNTS = {
    "bench_pass.log": (505, 0),
    "bench_fail.log": (505, 155),
    "reset_unknown.log": (140, 14),
}

# Bench logs that must be refused, with a word of the reason
REFUSED = {
    "bench_crash.log": "no 'checks",
    "bench_no_checks.log": "no 'checks",
    "bench_zero_checks.log": "no checks",
    "bench_twice.log": "twice",
    "bench_garbled_negative.log": "garbled",
    "bench_garbled_trailing.log": "garbled",
    "bench_garbled_colon.log": "garbled",
    "bench_garbled_empty.log": "garbled",
}


def read_case(name):
    return (CASES / name).read_text()


@pytest.mark.parametrize("name", sorted(COUNTS))
def test_counts_read(name):
    print(f"reading {name}")
    assert logic_bench.parse_counts(read_case(name), name) == COUNTS[name]


@pytest.mark.parametrize("name", sorted(REFUSED))
def test_counts_refused(name):
    print(f"refusing {name}")
    with pytest.raises(logic_bench.BenchError, match=REFUSED[name]):
        logic_bench.parse_counts(read_case(name), name)


def test_empty_log_refused():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_counts("", "empty")


def test_lint_clean():
    assert logic_bench.count_lint_warnings(read_case("lint_clean.log")) == 0


def test_lint_warnings_counted_once_each():
    assert logic_bench.count_lint_warnings(read_case("lint_warnings.log")) == 2


@pytest.mark.parametrize("name", ["lint_error.log", "lint_no_report.log"])
def test_lint_refused(name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.count_lint_warnings(read_case(name))


def test_missing_tool_prints_no_count(tmp_path):
    # Run the driver with no tool on the path
    environment = dict(os.environ, PATH=str(tmp_path / "empty"))
    result = subprocess.run([sys.executable, str(DRIVER), str(tmp_path / "run")], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=environment)
    print(result.stdout)
    assert result.returncode != 0
    assert "missing tools" in result.stdout
    assert "failures =" not in result.stdout
