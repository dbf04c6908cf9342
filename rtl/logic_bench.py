#!/usr/bin/env python3
"""Tuning register logic bench"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tune_ctrl.sv"
BENCH = ROOT / "rtl" / "tune_ctrl_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tune_ctrl_reset_tb.sv"
TOOLS = ("iverilog", "vvp", "verilator", "make", "g++")

COUNT_LINE = re.compile(r"(checks|failures) = ([0-9]+)")
LINT_WARNING = re.compile(r"%Warning\b")
LINT_ERROR = re.compile(r"%Error\b")
LINT_REPORT = "V e r i l a t i o n   R e p o r t"

# Compiler settings that must not reach the Verilator build
BUILD_ENVIRONMENT_DROPPED = ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "MAKEFLAGS", "MFLAGS")


class BenchError(Exception):
    pass


def parse_counts(text, part):
    """Return (checks, failures) from a bench log, which must print each exactly once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("checks", "failures")):
            continue
        match = COUNT_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"{part}: garbled count line '{line}'")
        if match[1] in found:
            raise BenchError(f"{part}: '{match[1]}' printed twice")
        found[match[1]] = int(match[2])
    for name in ("checks", "failures"):
        if name not in found:
            raise BenchError(f"{part}: no '{name} = N' line")
    if found["checks"] == 0:
        raise BenchError(f"{part}: the bench made no checks")
    return found["checks"], found["failures"]


def count_lint_warnings(text):
    """Return the number of Verilator warnings in a lint log."""
    if any(LINT_ERROR.match(line) for line in text.splitlines()):
        raise BenchError("verilator lint: the RTL has errors")
    if LINT_REPORT not in text:
        raise BenchError("verilator lint: no Verilation report in the log")
    return sum(1 for line in text.splitlines() if LINT_WARNING.match(line))


def run(command, log, environment=None):
    """Run a command, write its merged output to log and return it."""
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, env=environment)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def icarus(folder, name, sources, top):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *map(str, sources)],
        folder / f"{name}_compile.log")
    return run(["vvp", "-n", str(image)], folder / f"{name}.log")


def verilator_lint(folder):
    text = run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", str(RTL)], folder / "verilator_lint.log")
    return count_lint_warnings(text)


def verilator_bench(folder):
    build = folder / "verilator_obj"
    shutil.rmtree(build, ignore_errors=True)
    environment = {key: value for key, value in os.environ.items() if key not in BUILD_ENVIRONMENT_DROPPED}
    run(["verilator", "--binary", "--timing", "--x-initial", "unique", "-j", "2",
         "--Mdir", str(build), "--top-module", "tune_ctrl_tb", "-o", "tune_ctrl_tb", str(RTL), str(BENCH)],
        folder / "verilator_build.log", environment)

    # Start every flip-flop at 1
    # Verilator has no x, and from an all-zero start the synchroniser output is already low, so
    # no falling edge ever reaches the output register and the power-up reset check is lost.
    # The unknown power-up state itself is the Icarus reset test's job.
    return run([str(build / "tune_ctrl_tb"), "+verilator+rand+reset+1", "+verilator+seed+1"],
               folder / "verilator_bench.log")


def main(argv):
    start = time.monotonic()
    if len(argv) > 1:
        folder = Path(argv[1])
    else:
        folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench in {folder}", flush=True)

    try:
        # Find the tools
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchError("missing tools: " + " ".join(missing))
        for source in (RTL, BENCH, RESET_BENCH):
            if not source.is_file():
                raise BenchError(f"missing source {source}")

        total = 0

        # Self-checking bench in Icarus
        print("icarus bench: compiling and running", flush=True)
        checks, failures = parse_counts(icarus(folder, "icarus_bench", [RTL, BENCH], "tune_ctrl_tb"),
                                        "icarus bench")
        print(f"icarus bench: {checks} checks, {failures} failed", flush=True)
        total += failures

        # Reset test in Icarus
        print("icarus reset test: compiling and running", flush=True)
        checks, failures = parse_counts(icarus(folder, "icarus_reset", [RTL, RESET_BENCH],
                                               "tune_ctrl_reset_tb"), "icarus reset test")
        print(f"icarus reset test: {checks} output bits checked, {failures} unknown", flush=True)
        total += failures

        # Verilator lint
        print("verilator lint: -Wall on the RTL", flush=True)
        warnings = verilator_lint(folder)
        print(f"verilator lint: {warnings} warning{'' if warnings == 1 else 's'}", flush=True)
        total += warnings

        # Self-checking bench in Verilator
        print("verilator bench: building with --binary --timing and running", flush=True)
        checks, failures = parse_counts(verilator_bench(folder), "verilator bench")
        print(f"verilator bench: {checks} checks, {failures} failed", flush=True)
        total += failures

    except (BenchError, OSError) as problem:
        print(f"logic bench cannot finish: {problem}", flush=True)
        return 1

    print(f"logic bench took {time.monotonic() - start:.1f} s", flush=True)
    print(f"failures = {total}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
