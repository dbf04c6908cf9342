"""Flow report parser tests"""

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)
FlowError = run_flow.FlowError


def case(name):
    return (CASES / name).read_text()


# Slack lines

def test_slack_by_corner_and_check():
    slow = case("timing_slow.log")
    fast = case("timing_fast.log")
    assert run_flow.parse_slack(slow, "slow", "setup") == pytest.approx(9.6466, abs=1e-9)
    assert run_flow.parse_slack(slow, "slow", "hold") == pytest.approx(0.3960, abs=1e-9)
    assert run_flow.parse_slack(fast, "fast", "setup") == pytest.approx(9.8554, abs=1e-9)
    assert run_flow.parse_slack(fast, "fast", "hold") == pytest.approx(-0.0420, abs=1e-9)


def test_slack_lines_in_either_order():
    lines = case("timing_slow.log").splitlines()
    swapped = "\n".join(reversed(lines))
    assert run_flow.parse_slack(swapped, "slow", "setup") == pytest.approx(9.6466, abs=1e-9)
    assert run_flow.parse_slack(swapped, "slow", "hold") == pytest.approx(0.3960, abs=1e-9)


def test_slack_of_other_corner_is_missing():
    with pytest.raises(FlowError, match="no setup slack at the slow corner"):
        run_flow.parse_slack(case("timing_fast.log"), "slow", "setup")


def test_slack_missing_in_empty_log():
    with pytest.raises(FlowError):
        run_flow.parse_slack("", "fast", "hold")


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        run_flow.parse_slack(case("timing_unconstrained.log"), "slow", "setup")


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_garbled_slack_fails(check):
    with pytest.raises(FlowError):
        run_flow.parse_slack(case("timing_garbled.log"), "slow", check)


def test_repeated_slack_line_fails():
    with pytest.raises(FlowError, match="2 setup slack lines"):
        run_flow.parse_slack(case("timing_twice.log"), "slow", "setup")


# DRC report

def test_clean_drc_report_counts_zero():
    assert run_flow.count_route_drc(case("route_drc_clean.rpt")) == 0


def test_drc_report_counts_each_violation():
    assert run_flow.count_route_drc(case("route_drc_three.rpt")) == 3


def test_truncated_drc_report_fails():
    with pytest.raises(FlowError, match="unreadable DRC report line 3"):
        run_flow.count_route_drc(case("route_drc_garbled.rpt"))


def test_drc_entry_without_box_fails():
    with pytest.raises(FlowError, match="2 violations but 1 boxes"):
        run_flow.count_route_drc(case("route_drc_no_box.rpt"))


# Route log counts

def test_last_route_count_wins_in_either_order():
    assert run_flow.route_log_violations(case("route_clean.log")) == 0
    assert run_flow.route_log_violations(case("route_dirty.log")) == 3


def test_last_antenna_count_wins_in_either_order():
    assert run_flow.antenna_violations(case("route_clean.log")) == 0
    assert run_flow.antenna_violations(case("route_dirty.log")) == 2


def test_garbled_route_log_fails():
    with pytest.raises(FlowError):
        run_flow.route_log_violations(case("route_garbled.log"))
    with pytest.raises(FlowError):
        run_flow.antenna_violations(case("route_garbled.log"))


def test_unrouted_count():
    assert run_flow.parse_unrouted(case("timing_slow.log")) == 0
    assert run_flow.parse_unrouted(case("timing_fast.log")) == 2
    with pytest.raises(FlowError):
        run_flow.parse_unrouted(case("timing_garbled.log"))


# Figures printed by the script

@pytest.fixture
def fake_flow(tmp_path, monkeypatch):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setattr(run_flow.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(run_flow, "run_stages", lambda work, home, environment: None)
    work = tmp_path / "work"
    reports = work / "reports" / "ihp-sg13g2" / "tune_ctrl" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "tune_ctrl" / "base"
    timing = {"slow": case("timing_slow.log"), "fast": case("timing_fast.log")}

    def time_corner(corner, work, results, home, environment):
        if corner not in timing:
            raise FlowError(f"timing at the {corner} corner failed")
        return timing[corner]

    def fill_reports(drc="route_drc_clean.rpt", route="route_clean.log"):
        reports.mkdir(parents=True, exist_ok=True)
        logs.mkdir(parents=True, exist_ok=True)
        if drc:
            shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
        if route:
            shutil.copy(CASES / route, logs / "5_2_route.log")
        (reports / "drt_antennas.log").write_text("")

    monkeypatch.setattr(run_flow, "time_corner", time_corner)
    return work, timing, fill_reports


def run_script(work, capsys):
    status = run_flow.main([str(work)])
    output = capsys.readouterr().out
    print(output)
    figures = dict(FIGURE_LINE.match(line).groups()
                   for line in output.splitlines() if FIGURE_LINE.match(line))
    return status, output, figures


def test_clean_run_prints_three_figures_last(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports()
    status, output, figures = run_script(work, capsys)
    assert status == 0
    assert output.splitlines()[-3:] == [
        "setup_slack_ns = 9.6466", "hold_slack_ns = -0.0420", "drc_errors = 0"]


def test_violations_add_up(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports(drc="route_drc_three.rpt", route="route_dirty.log")
    timing["slow"] = timing["slow"].replace("routing 0 unrouted", "routing 4 unrouted")
    status, output, figures = run_script(work, capsys)
    assert status == 0
    assert figures["drc_errors"] == "9"


def test_report_disagreeing_with_log_fails(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports(drc="route_drc_three.rpt", route="route_clean.log")
    status, output, figures = run_script(work, capsys)
    assert status == 1
    assert "drc_errors" not in figures
    assert figures["setup_slack_ns"] == "9.6466"


def test_missing_drc_report_prints_no_count(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports(drc=None)
    status, output, figures = run_script(work, capsys)
    assert status == 1
    assert "missing report" in output
    assert set(figures) == {"setup_slack_ns", "hold_slack_ns"}


def test_failed_corner_prints_no_slack(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports()
    del timing["fast"]
    status, output, figures = run_script(work, capsys)
    assert status == 1
    assert set(figures) == {"setup_slack_ns", "drc_errors"}


def test_garbled_slack_prints_no_slack(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports()
    timing["slow"] = timing["slow"].replace("timing slow setup 9.6466", "timing slow setup unconstrained")
    status, output, figures = run_script(work, capsys)
    assert status == 1
    assert "setup_slack_ns" not in figures


def test_failed_stage_prints_no_figures(fake_flow, capsys, monkeypatch):
    work, timing, fill_reports = fake_flow
    fill_reports()

    def failing_stages(work, home, environment):
        raise FlowError("stage route failed")

    monkeypatch.setattr(run_flow, "run_stages", failing_stages)
    status, output, figures = run_script(work, capsys)
    assert status == 1
    assert figures == {}


def test_missing_flow_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    status = run_flow.main([str(tmp_path / "work")])
    output = capsys.readouterr().out
    assert status == 1
    assert not any(FIGURE_LINE.match(line) for line in output.splitlines())
