"""Measurement function tests"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from neefil import measure
from neefil.measure import MeasureError

SQRT_HALF = 1.0 / math.sqrt(2.0)


# Known signals

def log_sweep(start, stop, per_decade):
    count = int(round(per_decade * math.log10(stop / start)))
    return start * 10.0 ** (np.arange(count + 1) / per_decade)


def biquad(freq, natural, quality, gain=1.0):
    s = 1j * np.asarray(freq) / natural
    return gain / (1.0 + s / quality + s * s)


def biquad_db(freq, natural, quality):
    return float(20.0 * np.log10(np.abs(biquad(freq, natural, quality))))


def exact_cutoff(natural, quality):
    def power(frequency):
        return abs(biquad(frequency, natural, quality)) ** 2

    return brentq(lambda frequency: power(frequency) - 0.5 * power(frequency / 10.0),
                  0.3 * natural, 3.0 * natural, xtol=1e-9 * natural)


def jittered_time(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.35, 1.0, size=int(2.0 * stop / (0.35 * step))) * step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


# Cutoff

@pytest.mark.parametrize("gain", [0.8 * np.exp(0.4j), -1.25])
def test_cutoff_butterworth(gain):
    natural = 1.234e6
    freq = log_sweep(1e3, 1e9, 100)
    response = biquad(freq, natural, SQRT_HALF, gain)

    # Reference at fc/10 moves the Butterworth cutoff to f0 (1 - 2e-4)^(-1/4)
    expected = natural * (1.0 - 2e-4) ** -0.25
    assert measure.cutoff(freq, response) == pytest.approx(expected, rel=1e-3)
    assert measure.cutoff(freq, np.abs(response)) == pytest.approx(expected, rel=1e-3)


def test_cutoff_quality_one():
    natural = 3.3e5
    freq = log_sweep(1e3, 1e8, 100)
    expected = exact_cutoff(natural, 1.0)
    assert expected / natural == pytest.approx(1.27, abs=0.01)
    assert measure.cutoff(freq, biquad(freq, natural, 1.0)) == pytest.approx(expected, rel=1e-3)


def test_cutoff_high_pass_fails():
    freq = log_sweep(1e3, 1e9, 50)
    s = 1j * freq / 1e6
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff(freq, s * s / (1.0 + s / SQRT_HALF + s * s))


def test_cutoff_sweep_ends_early_fails():
    freq = log_sweep(1e3, 0.9e6, 50)
    with pytest.raises(MeasureError, match="never falls"):
        measure.cutoff(freq, biquad(freq, 1e6, SQRT_HALF))


def test_cutoff_sweep_starts_late_fails():
    freq = log_sweep(2e5, 1e9, 50)
    with pytest.raises(MeasureError, match="fc/10"):
        measure.cutoff(freq, biquad(freq, 1e6, SQRT_HALF))


def test_cutoff_unsorted_fails():
    freq = log_sweep(1e3, 1e9, 50)
    response = biquad(freq, 1e6, SQRT_HALF)
    with pytest.raises(MeasureError, match="increasing"):
        measure.cutoff(freq[::-1], response[::-1])


def test_gain_at():
    natural = 1e6
    freq = log_sweep(1e3, 1e9, 100)
    response = biquad(freq, natural, SQRT_HALF, 2.0)
    assert measure.gain_at(freq, response, natural) == pytest.approx(
        20.0 * math.log10(2.0) - 10.0 * math.log10(2.0), abs=1e-6)
    assert measure.gain_at(freq, response, 0.37 * natural) == pytest.approx(
        20.0 * math.log10(2.0) + biquad_db(0.37 * natural, natural, SQRT_HALF), abs=2e-3)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_at(freq, response, 2e9)


def test_gain_at_interpolates_in_log_frequency():
    # An integrator is a straight line in dB against log frequency, even at 5 points a decade
    freq = log_sweep(1e3, 1e7, 5)
    response = 1e3 / (1j * freq)
    assert measure.gain_at(freq, response, 2.2e4) == pytest.approx(
        -20.0 * math.log10(22.0), abs=1e-9)


# Peaking

def test_peaking_quality_one_over_dc():
    natural = 1e6
    freq = log_sweep(natural / 1000.0, natural * 100.0, 100)
    response = biquad(freq, natural, 1.0)

    # A reference at the sweep start stands for DC, where Q = 1 peaks by 1.25 dB
    peak = measure.peaking(freq, response, 10.0 * freq[0])
    assert peak == pytest.approx(1.25, abs=0.01)
    assert peak == pytest.approx(20.0 * math.log10(2.0 / math.sqrt(3.0)), abs=1e-3)


def test_peaking_quality_one_at_cutoff():
    natural = 1e6
    freq = log_sweep(1e3, 1e9, 20)
    response = biquad(freq, natural, 1.0)
    fc = exact_cutoff(natural, 1.0)
    expected = 20.0 * math.log10(2.0 / math.sqrt(3.0)) - biquad_db(fc / 10.0, natural, 1.0)
    assert expected == pytest.approx(1.180, abs=1e-3)
    assert measure.peaking(freq, response, measure.cutoff(freq, response)) == pytest.approx(
        expected, abs=2e-3)


def test_peaking_without_rise():
    freq = log_sweep(1e3, 1e9, 50)
    assert measure.peaking(freq, np.full(freq.size, 0.5), 1e6) == 0.0

    # First order falls 0.043 dB from DC to fc/10
    pole = 1e6
    peak = measure.peaking(freq, 1.0 / (1.0 + 1j * freq / pole), pole)
    assert peak == pytest.approx(10.0 * math.log10(1.01 / (1.0 + (freq[0] / pole) ** 2)), abs=1e-4)


# Rejection and pole quality

def test_rejection_butterworth():
    natural = 2.5e6
    freq = log_sweep(1e3, 1e9, 50)
    response = biquad(freq, natural, SQRT_HALF)
    fc = exact_cutoff(natural, SQRT_HALF)
    expected = biquad_db(fc / 4.0, natural, SQRT_HALF) - biquad_db(4.0 * fc, natural, SQRT_HALF)
    assert expected == pytest.approx(24.08, abs=0.01)
    assert measure.rejection_db(freq, response, fc) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("quality, expected", [(0.586, 20.6), (1.0, 28.5)])
def test_rejection_follows_quality(quality, expected):
    natural = 1e5
    freq = log_sweep(1e2, 1e8, 50)
    fc = exact_cutoff(natural, quality)
    exact = biquad_db(fc / 4.0, natural, quality) - biquad_db(4.0 * fc, natural, quality)
    assert exact == pytest.approx(expected, abs=0.1)
    assert measure.rejection_db(freq, biquad(freq, natural, quality), fc) == pytest.approx(
        exact, abs=0.01)


def test_rejection_sweep_ends_before_blocker_fails():
    freq = log_sweep(1e3, 3e6, 50)
    with pytest.raises(MeasureError, match="blocker"):
        measure.rejection_db(freq, biquad(freq, 1e6, SQRT_HALF), 1e6)


@pytest.mark.parametrize("quality", [0.5, 0.62, 1.0])
@pytest.mark.parametrize("gain", [1.0, -1.25])
def test_pole_q_known(quality, gain):
    natural = 3.3e6
    freq = log_sweep(1e3, 1e9, 40)
    response = biquad(freq, natural, quality, gain)
    fc = measure.cutoff(freq, response)
    assert measure.pole_q(freq, response, fc) == pytest.approx(quality, rel=1e-6)


def test_pole_q_extra_pole_raises_quality():
    natural = 1e6
    freq = log_sweep(1e3, 1e9, 40)
    response = biquad(freq, natural, SQRT_HALF) / (1.0 + 1j * freq / 5e6)
    fc = measure.cutoff(freq, response)
    assert 1.03 * SQRT_HALF < measure.pole_q(freq, response, fc) < 1.12 * SQRT_HALF


def test_pole_q_constant_phase_fails():
    freq = log_sweep(1e3, 1e9, 40)
    response = biquad(freq, 1e6, SQRT_HALF, np.exp(0.4j))
    with pytest.raises(MeasureError):
        measure.pole_q(freq, response, measure.cutoff(freq, response))


def test_pole_q_first_order_fails():
    freq = log_sweep(1e3, 1e9, 40)
    response = 1.0 / (1.0 + 1j * freq / 1e6)
    with pytest.raises(MeasureError, match="second-order"):
        measure.pole_q(freq, response, measure.cutoff(freq, response))


def test_pole_q_sweep_starts_late_fails():
    freq = log_sweep(2e5, 1e9, 40)
    with pytest.raises(MeasureError, match="above fc/10"):
        measure.pole_q(freq, biquad(freq, 1e6, SQRT_HALF), 1e6)


# Coarse steps and bands

def test_step_ratios():
    ratios = [1.5, 1.7, 1.618, 1.6]
    cutoffs = 1e5 * np.cumprod([1.0] + ratios)
    assert measure.step_ratios(cutoffs) == pytest.approx(ratios, rel=1e-12)


@pytest.mark.parametrize("ratios, error, worst", [
    ([1.50, 1.62, 1.66, 1.70], 7.293, 0),
    ([1.70, 1.66, 1.62, 1.50], 7.293, 3),
    ([1.60, 1.76, 1.55, 1.62], 8.776, 1),
    ([1.62, 1.55, 1.76, 1.60], 8.776, 2),
])
def test_step_error_worst(ratios, error, worst):
    cutoffs = 7e4 * np.cumprod([1.0] + ratios)
    assert measure.step_error_pct(cutoffs) == (pytest.approx(error, abs=1e-3), worst)


def test_step_error_other_ratio():
    cutoffs = [1.0, 2.0, 4.4, 8.8]
    assert measure.step_error_pct(cutoffs, ratio=2.0) == (pytest.approx(10.0), 1)


@pytest.mark.parametrize("ratios, largest, smallest", [
    ([1.03, 1.07, 1.02, 1.05], (7.0, 1), (2.0, 2)),
    ([1.05, 1.02, 1.07, 1.03], (7.0, 2), (2.0, 1)),
    ([1.04, 0.98, 1.21, 1.03], (21.0, 2), (-2.0, 1)),
])
def test_fine_steps(ratios, largest, smallest):
    cutoffs = 6.5e6 * np.cumprod([1.0] + ratios)
    rise, index, fall, where = measure.fine_steps_pct(cutoffs)
    assert (rise, index) == (pytest.approx(largest[0], abs=1e-9), largest[1])
    assert (fall, where) == (pytest.approx(smallest[0], abs=1e-9), smallest[1])


@pytest.mark.parametrize("low, high, overlap, worst", [
    ([1.0, 1.6, 2.6, 4.2], [2.1, 3.3, 5.0, 8.0], 19.048, 2),
    ([1.0, 1.9, 2.6, 4.2], [2.1, 3.5, 5.6, 8.0], 10.526, 0),
    ([1.0, 2.5, 4.0], [2.0, 6.0, 8.0], -20.0, 0),
])
def test_band_overlap(low, high, overlap, worst):
    assert measure.band_overlap_pct(low, high) == (pytest.approx(overlap, abs=1e-3), worst)


def test_band_inverted_edges_fail():
    with pytest.raises(MeasureError, match="band 1"):
        measure.band_overlap_pct([1.0, 3.0, 4.0], [2.0, 2.5, 8.0])


# Distortion

def distorted_record(fundamental=1e6, amplitude=0.05, hd2_dbc=-61.5, hd3_dbc=-52.0,
                     periods=10.3, samples_per_period=60):
    period = 1.0 / fundamental
    time = jittered_time(periods * period, period / samples_per_period, seed=11)
    phase = 2.0 * math.pi * fundamental * time
    signal = (0.002
              + amplitude * np.sin(phase + 1.0)
              + amplitude * 10.0 ** (hd2_dbc / 20.0) * np.sin(2.0 * phase - 0.4)
              + amplitude * 10.0 ** (hd3_dbc / 20.0) * np.cos(3.0 * phase + 0.2))

    # Corrupt the first two periods, which must stay outside the window
    signal = signal + np.where(time < 2.0 * period, 0.03 * np.sin(0.3 * phase), 0.0)
    return time, signal


def test_harmonics_known():
    time, signal = distorted_record()
    result = measure.harmonics(time, signal, 1e6, 8)
    assert result.hd3_dbc == pytest.approx(-52.0, abs=0.02)
    assert result.hd2_dbc == pytest.approx(-61.5, abs=0.02)
    assert result.amplitude == pytest.approx(0.05, rel=1e-4)
    assert measure.hd3_dbc(time, signal, 1e6, 8) == result.hd3_dbc


@pytest.mark.parametrize("f0", [2e6, 0.5e6])
def test_harmonics_wrong_fundamental_fails(f0):
    time, signal = distorted_record()
    with pytest.raises(MeasureError, match="f0"):
        measure.harmonics(time, signal, f0, 4)


def test_harmonics_short_record_fails():
    time, signal = distorted_record()
    with pytest.raises(MeasureError, match="periods"):
        measure.harmonics(time, signal, 1e6, 11)


def test_harmonics_fractional_periods_fail():
    time, signal = distorted_record()
    with pytest.raises(MeasureError, match="whole number"):
        measure.harmonics(time, signal, 1e6, 7.5)


def test_harmonics_coarse_sampling_fails():
    time, signal = distorted_record(samples_per_period=12)
    with pytest.raises(MeasureError, match="time step"):
        measure.harmonics(time, signal, 1e6, 8)


# Noise

def test_noise_flat():
    freq = log_sweep(1.0, 1e8, 20)
    noise = measure.integrated_noise(freq, np.full(freq.size, 10e-9), 1.5e3, 7.3e6)
    assert noise == pytest.approx(10e-9 * math.sqrt(7.3e6 - 1.5e3), rel=1e-9)


def test_noise_flicker():
    freq = log_sweep(10.0, 1e8, 50)
    power_at_1hz = 1e-12
    noise = measure.integrated_noise(freq, np.sqrt(power_at_1hz / freq), 1e3, 2e7)
    assert noise == pytest.approx(math.sqrt(power_at_1hz * math.log(2e4)), rel=5e-4)


@pytest.mark.parametrize("low, high, message", [
    (1e3, 2e8, "not inside"),
    (5.0, 1e6, "not inside"),
    (1e6, 1e3, "empty"),
])
def test_noise_band_outside_fails(low, high, message):
    freq = log_sweep(10.0, 1e8, 20)
    with pytest.raises(MeasureError, match=message):
        measure.integrated_noise(freq, np.full(freq.size, 1e-8), low, high)


def test_noise_negative_density_fails():
    freq = log_sweep(10.0, 1e8, 20)
    density = np.full(freq.size, 1e-8)
    density[7] = -1e-8
    with pytest.raises(MeasureError, match="negative"):
        measure.integrated_noise(freq, density, 1e3, 1e6)


# Settling

def startup_axis():
    return jittered_time(300e-6, 0.1e-6, seed=5)


def rising_vcm(time):
    return 0.55 * (1.0 - np.exp(-time / 3e-6))


@pytest.mark.parametrize("offset, expected", [
    (0.005, 20e-6 * math.log(0.3 / 0.015)),
    (-0.005, 20e-6 * math.log(0.3 / 0.025)),
])
def test_settle_exponential(offset, expected):
    time = startup_axis()
    vcm = rising_vcm(time)
    trace = vcm + offset + 0.3 * np.exp(-time / 20e-6)
    assert measure.settle_time(time, vcm, [trace]) == pytest.approx(expected, abs=0.01e-6)


def test_settle_offset_beyond_tolerance_fails():
    time = startup_axis()
    vcm = rising_vcm(time)
    with pytest.raises(MeasureError, match="never settles"):
        measure.settle_time(time, vcm, [vcm + 0.025 + 0.3 * np.exp(-time / 20e-6)])


def test_settle_ramp():
    time = startup_axis()
    ramp = np.minimum(0.01e6 * time, 0.55)
    assert measure.settle_time(time, 0.55, [ramp]) == pytest.approx(53e-6, abs=1e-9)


@pytest.mark.parametrize("late_first", [False, True])
def test_settle_late_exit(late_first):
    time = np.union1d(startup_axis(), [250e-6, 255e-6, 270e-6, 275e-6])
    vcm = rising_vcm(time)
    early = vcm - 0.25 * np.exp(-time / 5e-6)
    late = vcm + np.interp(time, [250e-6, 255e-6, 270e-6, 275e-6], [0.0, 0.03, 0.03, 0.0])
    traces = [late, early] if late_first else [early, late]
    assert measure.settle_time(time, vcm, traces) == pytest.approx(
        270e-6 + 5e-6 / 3.0, abs=1e-9)
    assert measure.settle_time(time, vcm, [early]) == pytest.approx(
        5e-6 * math.log(0.25 / 0.020), abs=0.01e-6)


def test_settle_already_inside():
    time = startup_axis()
    assert measure.settle_time(time, 0.55, [np.full(time.size, 0.56)]) == time[0]


def test_settle_single_vector_fails():
    time = startup_axis()
    with pytest.raises(MeasureError, match="list of vectors"):
        measure.settle_time(time, 0.55, np.full(time.size, 0.55))


def test_dynamic_range():
    assert measure.dynamic_range_db(35.36e-3, 126.8e-6) == pytest.approx(48.908, abs=1e-3)
    assert measure.dynamic_range_db(1e-4, 1e-3) == pytest.approx(-20.0)


# Bad input for every argument

FREQ = log_sweep(1e3, 1e9, 50)
RESPONSE = biquad(FREQ, 1e6, SQRT_HALF)
RECORD_TIME, RECORD_SIGNAL = distorted_record()
STARTUP_TIME = np.linspace(0.0, 100e-6, 201)
STARTUP_VCM = np.full(STARTUP_TIME.size, 0.55)
STARTUP_TRACE = 0.55 + 0.2 * np.exp(-STARTUP_TIME / 10e-6)

CALLS = {
    "cutoff": (measure.cutoff, {"freq": FREQ, "response": RESPONSE}),
    "gain_at": (measure.gain_at, {"freq": FREQ, "response": RESPONSE, "f": 1e5}),
    "peaking": (measure.peaking, {"freq": FREQ, "response": RESPONSE, "fc": 1e6}),
    "rejection_db": (measure.rejection_db, {"freq": FREQ, "response": RESPONSE, "fc": 1e6}),
    "pole_q": (measure.pole_q, {"freq": FREQ, "response": RESPONSE, "fc": 1e6}),
    "step_ratios": (measure.step_ratios, {"cutoffs": np.array([1e5, 1.6e5, 2.6e5])}),
    "step_error_pct": (measure.step_error_pct,
                       {"cutoffs": np.array([1e5, 1.6e5, 2.6e5]), "ratio": 1.618}),
    "fine_steps_pct": (measure.fine_steps_pct, {"cutoffs": np.array([6e6, 6.3e6, 6.7e6])}),
    "band_overlap_pct": (measure.band_overlap_pct,
                         {"low": np.array([1.0, 1.6, 2.6]), "high": np.array([2.1, 3.4, 5.5])}),
    "harmonics": (measure.harmonics,
                  {"time": RECORD_TIME, "signal": RECORD_SIGNAL, "f0": 1e6, "periods": 8}),
    "hd3_dbc": (measure.hd3_dbc,
                {"time": RECORD_TIME, "signal": RECORD_SIGNAL, "f0": 1e6, "periods": 8}),
    "integrated_noise": (measure.integrated_noise,
                         {"freq": FREQ, "density": np.full(FREQ.size, 1e-8),
                          "f_low": 1e4, "f_high": 1e8}),
    "settle_time": (measure.settle_time,
                    {"time": STARTUP_TIME, "reference": STARTUP_VCM,
                     "traces": [STARTUP_TRACE, STARTUP_TRACE], "tolerance": 0.02}),
    "dynamic_range_db": (measure.dynamic_range_db, {"signal_rms": 0.035, "noise_rms": 1e-4}),
}

VECTOR_DAMAGE = ("missing", "empty", "garbled", "nan", "shape", "short")
SCALAR_DAMAGE = ("missing", "empty", "garbled", "nan")


def damage(value, kind):
    if kind == "missing":
        return None
    if kind == "empty":
        return []
    if isinstance(value, list):
        return [value[0], damage(value[1], kind)]
    if np.ndim(value) == 0:
        return {"garbled": "12k", "nan": math.nan}[kind]
    if kind == "shape":
        return np.stack([value, value])
    if kind == "short":
        return value[:1]
    items = list(value)
    items[len(items) // 2] = "1.0e3x" if kind == "garbled" else math.nan
    return items if kind == "garbled" else np.array(items)


def damage_cases():
    for name, (_, arguments) in CALLS.items():
        for argument, value in arguments.items():
            kinds = SCALAR_DAMAGE if np.ndim(value) == 0 else VECTOR_DAMAGE
            for kind in kinds:
                yield pytest.param(name, argument, kind, id=f"{name}-{argument}-{kind}")


def test_valid_calls_pass():
    for name, (function, arguments) in CALLS.items():
        function(**arguments)


@pytest.mark.parametrize("name, argument, kind", list(damage_cases()))
def test_bad_input_fails(name, argument, kind):
    function, arguments = CALLS[name]
    arguments = dict(arguments, **{argument: damage(arguments[argument], kind)})
    with pytest.raises(MeasureError):
        function(**arguments)


# Tone ratio

def two_tones(first, second, order=16):
    time = np.linspace(0.0, 6e-6, 24001)
    phase = 2.0 * np.pi * 1e6 * time
    return time, first * np.sin(phase) + second * np.sin(order * phase + 0.4)


@pytest.mark.parametrize("first, second", [(0.04, 0.0025), (0.0025, 0.04)])
def test_tone_ratio_known_both_orders(first, second):
    time, signal = two_tones(first, second)
    expected = 20.0 * np.log10(first / second)
    if first < second:
        with pytest.raises(measure.MeasureError):
            measure.tone_ratio_db(time, signal, 1e6, 4, 16)
    else:
        assert measure.tone_ratio_db(time, signal, 1e6, 4, 16) == pytest.approx(expected, abs=0.01)


def test_tone_ratio_wrong_order_fails():
    time, signal = two_tones(0.04, 0.0025)
    assert abs(measure.tone_ratio_db(time, signal, 1e6, 4, 8)) > 40.0
    with pytest.raises(measure.MeasureError):
        measure.tone_ratio_db(time, signal, 1e6, 4, 40)
    with pytest.raises(measure.MeasureError):
        measure.tone_ratio_db(time, signal, 1e6, 4, 1.5)
