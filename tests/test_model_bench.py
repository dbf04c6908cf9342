# Tests of the OTA model bench's fits and readers

import math
from pathlib import Path

import numpy as np
import pytest

from neefil import model_bench
from neefil.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"


def sweep(start, stop, points_per_decade=10):
    decades = math.log10(stop / start)
    return start * 10.0 ** (np.arange(int(decades * points_per_decade) + 1) / points_per_decade)


# Transconductance

def test_fit_recovers_three_poles():
    frequency = sweep(11e6 / 30, 11e6 * 4)
    truth = (250e-6, 320e6, 25e6, 79e6)
    response = model_bench.transconductance_response(frequency, *truth)
    fit = model_bench.fit_transconductance(frequency, response)
    assert fit.gm == pytest.approx(truth[0], rel=1e-4)
    assert fit.fp == pytest.approx(truth[2], rel=1e-3)
    assert fit.error < 1e-4


def test_fit_of_a_low_code_keeps_gm():
    # The poles lie far above the sweep, so only gm is defined
    frequency = sweep(11e6 / 1.618 ** 10 / 30, 11e6 / 1.618 ** 10 * 4)
    response = model_bench.transconductance_response(frequency, 2.6e-6, 5e9, 4.2e6, 3e9)
    fit = model_bench.fit_transconductance(frequency, response)
    assert fit.gm == pytest.approx(2.6e-6, rel=1e-3)
    assert fit.error < 1e-3


def test_fit_reports_a_shape_it_cannot_follow():
    frequency = sweep(1e5, 4e7)
    response = 1e-4 * np.exp(-2j * math.pi * frequency * 20e-9)
    fit = model_bench.fit_transconductance(frequency, response)
    assert fit.error > model_bench.FIT_LIMIT


def test_model_response_matches_the_equations_at_low_frequency():
    response = model_bench.transconductance_response([1.0], 1e-4, 1e9, 1e8, 1e9)
    assert abs(response[0]) == pytest.approx(1e-4, rel=1e-6)


# Admittance

def test_admittance_fit():
    frequency = sweep(1e5, 4e7)
    admittance = 16e-6 + 2j * math.pi * frequency * 190e-15
    conductance, capacitance = model_bench.fit_admittance(frequency, admittance, 11e6)
    assert conductance == pytest.approx(16e-6, rel=1e-6)
    assert capacitance == pytest.approx(190e-15, rel=1e-6)


def test_admittance_fit_needs_points_in_band():
    frequency = sweep(1e3, 1e4)
    with pytest.raises(MeasureError, match="fewer than 3 points"):
        model_bench.fit_admittance(frequency, 1e-6 + 1j * frequency * 1e-15, 11e6)


# Third-order coefficient

def tone(a3, amplitude=0.1, points=64, periods=2):
    time = np.arange(points * periods + 1) / (points * 1e5)
    voltage = amplitude * np.sin(2 * math.pi * 1e5 * time)
    return time, voltage, 1e-4 * (voltage - a3 * voltage ** 3)


def test_third_order_recovers_a3():
    time, voltage, current = tone(5.0)
    a3, amplitude = model_bench.third_order(time, voltage, current, 1e-5)
    assert a3 == pytest.approx(5.0, rel=1e-6)
    assert amplitude == pytest.approx(0.1, rel=1e-6)


def test_third_order_keeps_the_sign():
    time, voltage, current = tone(-3.0)
    a3, _ = model_bench.third_order(time, voltage, -current, 1e-5)
    assert a3 == pytest.approx(-3.0, rel=1e-6)


def test_third_order_needs_a_sampled_period():
    time, voltage, current = tone(5.0, points=16)
    with pytest.raises(MeasureError, match="samples in the last period"):
        model_bench.third_order(time, voltage, current, 1e-5)


# Readers and runs

def test_complex_table_reads_named_pairs():
    frequency, columns = model_bench._complex_table(CASES / "pair.dat", "frequency", ("gma", "gmb"))
    assert frequency.tolist() == [1e3, 2e3]
    assert columns["gmb"][1] == pytest.approx(3.0 - 4.0j)


def test_complex_table_refuses_other_names():
    with pytest.raises(MeasureError, match="are not 'gmb_typo'"):
        model_bench._complex_table(CASES / "pair.dat", "frequency", ("gma", "gmb_typo"))


def test_complex_table_refuses_a_missing_column():
    with pytest.raises(MeasureError, match="columns"):
        model_bench._complex_table(CASES / "pair_short.dat", "frequency", ("gma", "gmb"))


def test_run_needs_the_signoff_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(model_bench.SimulationError, match="SIGNOFF_HEADER"):
        model_bench.run_deck(tmp_path, "block", model_bench.BLOCK_DECK, "block bench done")


def test_run_refuses_a_missing_marker(tmp_path):
    with pytest.raises(model_bench.SimulationError, match="no line"):
        model_bench.run_deck(tmp_path, "model", model_bench.BLOCK_DECK, "done", {"* NO SUCH LINE": ""})


def test_error_lines_of_ngspice():
    assert model_bench.ERROR_LINE.search("Error: no such vector gma")
    assert model_bench.ERROR_LINE.search("doAnalyses: TRAN:  Timestep too small")
    assert not model_bench.ERROR_LINE.search("No. of Data Rows : 257")


# Parameters away from fine 8

def fit_of(scale_fp):
    nominal = {code: model_bench.Transconductance(1e-5 * 1.618 ** code, 1e9, 3e7, 6e7, 0.0)
               for code in range(11)}
    fine = {code: model_bench.Transconductance(1e-4 * (1 + code / 8), 1e9, 3e7 * scale_fp ** code, 6e7, 0.0)
            for code in range(16)}
    # Every code scales with the fine code as code 10 does
    edges = {(coarse, code): model_bench.Transconductance(
        nominal[coarse].gm * fine[code].gm / fine[8].gm, 1e9, 3e7 * scale_fp ** (code - 8), 6e7, 0.0)
        for coarse in range(11) for code in (0, 15)}
    admittances = {(coarse, code): (1e-7 * fine[code].gm / fine[8].gm, 1e-13, 5e-14)
                   for coarse in range(11) for code in (0, 15)}
    return model_bench.OtaFit(nominal, {code: 1e-7 for code in range(11)},
                              {code: 1e-13 for code in range(11)}, {code: 5e-14 for code in range(11)},
                              fine, {0: 10.0, 15: 2.5}, edges, admittances)


def test_parameters_at_fine_8_are_the_measured_ones():
    values = fit_of(1.05).parameters(5, 8, 0.45)
    assert values["gm"] == pytest.approx(1e-5 * 1.618 ** 5)
    assert values["fp"] == pytest.approx(3e7)


def test_parameters_scale_with_the_fine_bench():
    values = fit_of(1.05).parameters(5, 0, 0.45)
    assert values["gm"] == pytest.approx(1e-5 * 1.618 ** 5 / 2)
    assert values["fp"] == pytest.approx(3e7 / 1.05 ** 8)
    assert values["go"] == pytest.approx(1e-7 / 2)
    assert values["a3"] == pytest.approx(10.0)


def test_parameters_between_the_measured_fine_codes():
    fit = fit_of(1.0)
    # Code 5 at fine 15 carries 10 % more than code 10's shape says; fine 12 gets part of it
    entry = fit.edges[5, 15]
    fit.edges[5, 15] = model_bench.Transconductance(entry.gm * 1.1, entry.fx, entry.fp, entry.fq, 0.0)
    base = 1e-5 * 1.618 ** 5 * (1 + 12 / 8) / 2
    assert fit.parameters(5, 12, 0.45)["gm"] == pytest.approx(base * (1 + 0.1 * 4 / 7))
    assert fit.parameters(5, 15, 0.45)["gm"] == pytest.approx(1e-5 * 1.618 ** 5 * (1 + 15 / 8) / 2 * 1.1)


def test_parameters_need_the_fine_bench_away_from_fine_8():
    fit = fit_of(1.0)
    fit.fine = None
    with pytest.raises(MeasureError, match="fine bench"):
        fit.parameters(5, 3, 0.45)
