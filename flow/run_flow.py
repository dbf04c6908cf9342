#!/usr/bin/env python3
"""Tuning register through the OpenROAD flow"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN_DIR = ROOT / "flow" / "tune_ctrl"
CONFIG = DESIGN_DIR / "config.mk"
SDC = DESIGN_DIR / "constraint.sdc"
TIMING_TCL = DESIGN_DIR / "final_timing.tcl"

PLATFORM = "ihp-sg13g2"
DESIGN = "tune_ctrl"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(RuntimeError):
    pass


# Report parsers

def parse_slack(text, corner, check):
    """Worst slack in ns from the lines that final_timing.tcl prints."""
    prefix = f"timing {corner} {check} "
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if not lines:
        raise FlowError(f"no {check} slack at the {corner} corner")
    if len(lines) > 1:
        raise FlowError(f"{len(lines)} {check} slack lines at the {corner} corner")
    word = lines[0][len(prefix):].strip()
    try:
        slack = float(word)
    except ValueError:
        raise FlowError(f"unreadable {check} slack at the {corner} corner: {lines[0]!r}") from None
    if not math.isfinite(slack):
        raise FlowError(f"{check} slack at the {corner} corner is not finite: {lines[0]!r}")
    return slack


DRC_LINE = re.compile(
    r"violation type: \S.*"
    r"|srcs:.*"
    r"|bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+"
)


def count_route_drc(text):
    """Violations listed in the detailed router's DRC report (5_route_drc.rpt)."""
    count = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if not DRC_LINE.fullmatch(entry):
            raise FlowError(f"unreadable DRC report line {number}: {line!r}")
        if entry.startswith("violation type:"):
            count += 1
        elif entry.startswith("bbox"):
            boxes += 1
    if boxes != count:
        raise FlowError(f"DRC report lists {count} violations but {boxes} boxes")
    return count


def last_count(text, pattern, what):
    """The number in the last log line that matches pattern."""
    matches = re.findall(pattern, text, flags=re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} line in the log")
    return int(matches[-1])


def route_log_violations(text):
    """Violations after the last detailed-routing iteration."""
    return last_count(text, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$",
                      "detailed-route violation")


def antenna_violations(text):
    """Nets that break the antenna rule in the last antenna check."""
    return last_count(text, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$",
                      "antenna check")


def parse_unrouted(text):
    """Unrouted signal nets counted by final_timing.tcl."""
    return last_count(text, r"^routing (\d+) unrouted nets\s*$", "unrouted net count")


def parse_design(text):
    for line in text.splitlines():
        if line.startswith("design ") and "cells" in line:
            return line.strip()
    raise FlowError("no cell count in the timing log")


# Flow steps

def work_folder(arguments):
    if arguments:
        return Path(arguments[0]).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def tool_environment(flow_home):
    environment = dict(os.environ)
    # Drop the make variables of any calling make, so its job server cannot widen the run
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    environment["FLOW_HOME"] = str(flow_home)
    return environment


def tool_home(work, environment):
    # Give the tools a home of their own, because KLayout and OpenROAD write their settings
    # there and the caller's HOME can be empty
    home = work / "home"
    home.mkdir(parents=True, exist_ok=True)
    environment["HOME"] = str(home)


def show_errors(log):
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return
    errors = [line for line in lines if "ERROR" in line or line.startswith("Error")]
    for line in errors[-5:]:
        print(f"  error: {line.strip()}")


def run_logged(command, log, cwd, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    return result.returncode


def run_stages(work, flow_home, environment):
    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    # Start from an empty run of this design
    for kind in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)

    started = time.monotonic()
    for stage in STAGES:
        log = work / f"make_{stage}.log"
        print(f"flow: {stage} ...", flush=True)
        stage_start = time.monotonic()
        if run_logged(make + [stage], log, work, environment) != 0:
            show_errors(log)
            raise FlowError(f"stage {stage} failed, see {log}")
        print(f"flow: {stage} done in {time.monotonic() - stage_start:.0f} s", flush=True)
    print(f"flow: all stages done in {time.monotonic() - started:.0f} s on {CORES} threads", flush=True)


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def time_corner(corner, work, results, flow_home, environment):
    liberty = flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBERTY[corner]
    for needed in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    corner_environment = dict(environment)
    corner_environment.update(
        TIMING_CORNER=corner,
        TIMING_LIBERTY=str(liberty),
        TIMING_ODB=str(results / "6_final.odb"),
        TIMING_SPEF=str(results / "6_final.spef"),
        TIMING_SDC=str(SDC),
    )
    log = work / f"timing_{corner}.log"
    print(f"timing: {corner} corner ...", flush=True)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_TCL)]
    if run_logged(command, log, work, corner_environment) != 0:
        show_errors(log)
        raise FlowError(f"timing at the {corner} corner failed, see {log}")
    return read_report(log)


def main(arguments):
    work = work_folder(arguments)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        print(f"flow: no ORFS Makefile in {flow_home}")
        return 1
    if shutil.which("openroad") is None:
        print("flow: openroad is not on the path")
        return 1
    environment = tool_environment(flow_home)
    work.mkdir(parents=True, exist_ok=True)
    tool_home(work, environment)
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    try:
        run_stages(work, flow_home, environment)
    except FlowError as problem:
        print(f"flow: {problem}")
        return 1

    figures = {}
    failures = []

    # Time each corner alone
    timing_logs = {}
    for corner in ("slow", "fast"):
        try:
            timing_logs[corner] = time_corner(corner, work, results, flow_home, environment)
        except FlowError as problem:
            failures.append(str(problem))
    for corner, check, figure in (("slow", "setup", "setup_slack_ns"), ("fast", "hold", "hold_slack_ns")):
        if corner not in timing_logs:
            continue
        try:
            figures[figure] = parse_slack(timing_logs[corner], corner, check)
        except FlowError as problem:
            failures.append(str(problem))
    for corner, check in (("slow", "hold"), ("fast", "setup")):
        if corner in timing_logs:
            try:
                print(f"timing: {check} slack at the {corner} corner "
                      f"{parse_slack(timing_logs[corner], corner, check):.4f} ns")
            except FlowError as problem:
                failures.append(str(problem))
    if "slow" in timing_logs:
        try:
            print(f"flow: {parse_design(timing_logs['slow'])}")
        except FlowError as problem:
            failures.append(str(problem))

    # Count routing violations
    try:
        drc = count_route_drc(read_report(reports / "5_route_drc.rpt"))
        route_log = read_report(logs / "5_2_route.log")
        logged = route_log_violations(route_log)
        if logged != drc:
            raise FlowError(f"route log ends with {logged} violations, DRC report lists {drc}")
        antennas = antenna_violations(route_log)
        read_report(reports / "drt_antennas.log")
        if "slow" not in timing_logs:
            raise FlowError("no unrouted net count without the slow timing run")
        unrouted = parse_unrouted(timing_logs["slow"])
        print(f"route: {drc} DRC violations, {antennas} antenna nets, {unrouted} unrouted nets")
        figures["drc_errors"] = drc + antennas + unrouted
    except FlowError as problem:
        failures.append(str(problem))

    for problem in failures:
        print(f"flow: {problem}")
    if "setup_slack_ns" in figures:
        print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    if "hold_slack_ns" in figures:
        print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    if "drc_errors" in figures:
        print(f"drc_errors = {figures['drc_errors']}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
