"""Filter measurements"""

import math
from typing import NamedTuple

import numpy as np
from scipy.interpolate import CubicSpline

HALF_POWER_DB = 10.0 * math.log10(2.0)
CUTOFF_ITERATIONS = 50
CUTOFF_TOLERANCE = 1e-6
MIN_SAMPLES_PER_PERIOD = 20
FUNDAMENTAL_SHARE = 0.5
HARMONIC_FLOOR_DBC = -300.0
POLE_FIT_POINTS = 8
POLE_FIT_ERROR = 0.35
POLE_FIT_MIN_Q = 0.1


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""


class Harmonics(NamedTuple):
    amplitude: float
    hd2_dbc: float
    hd3_dbc: float


# Input checks

def _vector(name, values, minimum=1, allow_complex=False):
    if values is None:
        raise MeasureError(f"{name}: no data given")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not a vector ({error})") from None
    if array.dtype.kind == "c" and not allow_complex:
        raise MeasureError(f"{name}: complex values where real ones are expected")
    try:
        array = array.astype(complex if allow_complex else float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} points, at least {minimum} needed")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: non-finite value at index {bad[0]}")
    return array


def _scalar(name, value, positive=False):
    if value is None:
        raise MeasureError(f"{name}: no value given")
    try:
        shape = np.shape(value)
    except ValueError:
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if shape:
        raise MeasureError(f"{name}: expected one number, got shape {shape}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: non-finite value {number}")
    if positive and number <= 0.0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number


def _axis(name, values, minimum, positive=False):
    axis = _vector(name, values, minimum)
    step = np.diff(axis)
    if np.any(step <= 0.0):
        index = int(np.flatnonzero(step <= 0.0)[0]) + 1
        raise MeasureError(f"{name}: not strictly increasing at index {index}")
    if positive and axis[0] <= 0.0:
        raise MeasureError(f"{name}: must be positive, starts at {axis[0]}")
    return axis


def _matching(name, values, axis, allow_complex=False):
    array = _vector(name, values, allow_complex=allow_complex)
    if array.size != axis.size:
        raise MeasureError(f"{name}: {array.size} points against {axis.size} on its axis")
    return array


def _level_db(response, freq):
    magnitude = np.abs(_matching("response", response, freq, allow_complex=True))
    if np.any(magnitude <= 0.0):
        index = int(np.flatnonzero(magnitude <= 0.0)[0])
        raise MeasureError(f"response: zero magnitude at index {index}")
    return 20.0 * np.log10(magnitude)


def _sweep(freq, response):
    freq = _axis("frequency", freq, minimum=3, positive=True)
    return freq, _level_db(response, freq)


# Log-frequency interpolation

def _level_at(freq, level, frequency, label):
    if not freq[0] <= frequency <= freq[-1]:
        raise MeasureError(
            f"{label} ({frequency:.6g} Hz) lies outside the sweep "
            f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    return float(np.interp(math.log10(frequency), np.log10(freq), level))


def _falling_crossing(freq, level, target):
    below = np.flatnonzero(level < target)
    if below.size == 0:
        raise MeasureError(
            f"response never falls 3 dB below its reference inside the sweep "
            f"(ends at {level[-1]:.3f} dB, level {target:.3f} dB)")
    index = int(below[0])
    if index == 0:
        raise MeasureError("response starts below its -3 dB level")
    upper, lower = level[index - 1], level[index]
    fraction = (upper - target) / (upper - lower)
    low_log, high_log = math.log10(freq[index - 1]), math.log10(freq[index])
    return 10.0 ** (low_log + fraction * (high_log - low_log))


# Frequency response

def gain_at(freq, response, f):
    """Gain in dB at frequency f."""
    freq, level = _sweep(freq, response)
    frequency = _scalar("f", f, positive=True)
    return _level_at(freq, level, frequency, "f")


def cutoff(freq, response):
    """Cutoff in Hz, 3.0103 dB under the gain at a tenth of itself.

    The level is interpolated linearly in dB against log frequency, which
    puts the cutoff within about 0.05% at 50 points per decade and 0.3% at 20.
    """
    freq, level = _sweep(freq, response)
    frequency = _falling_crossing(freq, level, level[0] - HALF_POWER_DB)

    # Iterate because the reference sits at fc/10
    for _ in range(CUTOFF_ITERATIONS):
        reference = _level_at(freq, level, frequency / 10.0, "reference fc/10")
        updated = _falling_crossing(freq, level, reference - HALF_POWER_DB)
        if abs(updated - frequency) <= CUTOFF_TOLERANCE * frequency:
            return updated
        frequency = updated
    raise MeasureError(f"cutoff did not converge in {CUTOFF_ITERATIONS} iterations")


def peaking(freq, response, fc):
    """Largest rise in dB above the gain at fc/10, anywhere in the sweep."""
    freq, level = _sweep(freq, response)
    frequency = _scalar("fc", fc, positive=True)
    excess = level - _level_at(freq, level, frequency / 10.0, "reference fc/10")
    index = int(np.argmax(excess))
    peak = float(excess[index])

    # Refine an inner maximum with a parabola in log frequency
    if 0 < index < excess.size - 1:
        offsets = np.log10(freq[index - 1:index + 2] / freq[index])
        curve, slope, value = np.polyfit(offsets, excess[index - 1:index + 2], 2)
        if curve < 0.0:
            peak = max(peak, float(value - slope * slope / (4.0 * curve)))
    return peak


def rejection_db(freq, response, fc):
    """Level at fc/4 over the level at 4 fc, in dB."""
    freq, level = _sweep(freq, response)
    frequency = _scalar("fc", fc, positive=True)
    wanted = _level_at(freq, level, frequency / 4.0, "wanted fc/4")
    blocker = _level_at(freq, level, 4.0 * frequency, "blocker 4 fc")
    return wanted - blocker


def pole_q(freq, response, fc):
    """Quality factor of the second-order low-pass that fits the response up to fc.

    The fit is linear in 1/H = b0 + b1 s + b2 s^2 with real b, the form of a filter with
    a real gain of either sign, and gives Q = sqrt(b0 b2) / |b1|.
    """
    freq = _axis("frequency", freq, minimum=3, positive=True)
    response = _matching("response", response, freq, allow_complex=True)
    frequency = _scalar("fc", fc, positive=True)
    if freq[0] > frequency / 10.0:
        raise MeasureError(f"sweep starts at {freq[0]:.6g} Hz, above fc/10 ({frequency / 10.0:.6g} Hz)")
    inside = freq <= frequency
    if np.count_nonzero(inside) < POLE_FIT_POINTS:
        raise MeasureError(f"{np.count_nonzero(inside)} points up to fc, {POLE_FIT_POINTS} needed for the fit")
    if np.any(response[inside] == 0.0):
        raise MeasureError("response: zero at a point of the fit")

    # Fit real and imaginary parts together, frequency normalised to fc
    s = 1j * freq[inside] / frequency
    basis = np.column_stack([np.ones_like(s), s, s * s])
    target = 1.0 / response[inside]
    (b0, b1, b2), *_ = np.linalg.lstsq(np.vstack([basis.real, basis.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
    if b0 * b1 <= 0.0 or b0 * b2 <= 0.0:
        raise MeasureError(f"response is not a second-order low-pass up to fc "
                           f"(fit {b0:.4g} + {b1:.4g} s + {b2:.4g} s^2)")
    quality = math.sqrt(b0 * b2) / abs(b1)
    if quality < POLE_FIT_MIN_Q:
        raise MeasureError(f"response is not a second-order low-pass up to fc (Q {quality:.4g})")

    # Check the fit, so that a response of another shape fails
    fitted = basis @ np.array([b0, b1, b2])
    worst = float(np.max(np.abs(fitted / target - 1.0)))
    if worst > POLE_FIT_ERROR:
        raise MeasureError(f"second-order fit misses the response by {100.0 * worst:.3g} % up to fc")
    return quality


# Coarse steps and bands

def step_ratios(cutoffs):
    """Ratios fc[c+1]/fc[c], from coarse code 0 upward."""
    values = _vector("cutoffs", cutoffs, minimum=2)
    if np.any(values <= 0.0):
        raise MeasureError("cutoffs: must be positive")
    return values[1:] / values[:-1]


def step_error_pct(cutoffs, ratio=1.618):
    """Largest step error in percent of the nominal ratio, with its step index."""
    nominal = _scalar("ratio", ratio, positive=True)
    errors = np.abs(step_ratios(cutoffs) / nominal - 1.0) * 100.0
    index = int(np.argmax(errors))
    return float(errors[index]), index


def fine_steps_pct(cutoffs):
    """Largest and smallest rise in percent between adjacent fine codes, with their indices."""
    rises = (step_ratios(cutoffs) - 1.0) * 100.0
    largest, smallest = int(np.argmax(rises)), int(np.argmin(rises))
    return float(rises[largest]), largest, float(rises[smallest]), smallest


def band_overlap_pct(low, high):
    """Least overlap in percent of adjacent bands, with the lower band's index."""
    low = _vector("low", low, minimum=2)
    high = _matching("high", high, low)
    if np.any(low <= 0.0):
        raise MeasureError("low: must be positive")
    inverted = np.flatnonzero(high <= low)
    if inverted.size:
        band = int(inverted[0])
        raise MeasureError(
            f"band {band}: high edge {high[band]:.6g} Hz is not above "
            f"low edge {low[band]:.6g} Hz")
    overlaps = (high[:-1] / low[1:] - 1.0) * 100.0
    index = int(np.argmin(overlaps))
    return float(overlaps[index]), index


# Distortion

def _coherent_spectrum(time, signal, f0, periods, points_per_period):
    """Magnitude spectrum over the last whole periods of f0, with bin `periods` at f0."""
    time = _axis("time", time, minimum=4)
    signal = _matching("signal", signal, time)
    frequency = _scalar("f0", f0, positive=True)
    count = _scalar("periods", periods, positive=True)
    if count != round(count):
        raise MeasureError(f"periods: must be a whole number, got {count}")
    count = int(round(count))
    points = _scalar("points_per_period", points_per_period, positive=True)
    if points != round(points) or points < 8:
        raise MeasureError(f"points_per_period: must be a whole number of 8 or more, got {points}")
    points = int(round(points))

    # Select the last whole periods
    span = count / frequency
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise MeasureError(
            f"record holds {(time[-1] - time[0]) * frequency:.3f} periods of f0, "
            f"{count} needed")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    widest = float(np.max(np.diff(time[first:])))
    if widest > 1.0 / (MIN_SAMPLES_PER_PERIOD * frequency):
        raise MeasureError(
            f"time step up to {widest:.3g} s inside the window, more than 1/{MIN_SAMPLES_PER_PERIOD} "
            f"of a period, so the resampled spectrum would not be trusted")

    # Resample uniformly, then FFT with no window
    spline = CubicSpline(time[max(first - 2, 0):], signal[max(first - 2, 0):])
    total = count * points
    samples = spline(start + np.arange(total) * (span / total))
    samples -= samples.mean()
    spectrum = np.abs(np.fft.rfft(samples))

    fundamental = spectrum[count]
    power = np.sum(spectrum[1:] ** 2)
    if power == 0.0 or fundamental ** 2 < FUNDAMENTAL_SHARE * power:
        raise MeasureError(
            f"little of the signal lies at f0 = {frequency:.6g} Hz; check f0 and the record")
    return spectrum, count, total


def harmonics(time, signal, f0, periods, points_per_period=64):
    """Fundamental amplitude and HD2, HD3 over the last whole periods of f0."""
    spectrum, count, total = _coherent_spectrum(time, signal, f0, periods, points_per_period)
    fundamental = spectrum[count]

    # Floor an exactly empty harmonic so no infinity comes out
    def relative_db(order):
        ratio = spectrum[order * count] / fundamental
        return max(20.0 * math.log10(ratio) if ratio > 0.0 else HARMONIC_FLOOR_DBC,
                   HARMONIC_FLOOR_DBC)

    return Harmonics(
        amplitude=float(2.0 * fundamental / total),
        hd2_dbc=relative_db(2),
        hd3_dbc=relative_db(3))


def tone_ratio_db(time, signal, f0, periods, order, points_per_period=64):
    """Level of the tone at f0 over the tone at order times f0, in dB."""
    multiple = _scalar("order", order, positive=True)
    if multiple != round(multiple) or multiple < 2:
        raise MeasureError(f"order: must be a whole number of 2 or more, got {multiple}")
    multiple = int(round(multiple))
    if 2 * multiple >= points_per_period:
        raise MeasureError(f"order {multiple} lies above the resampled band")
    spectrum, count, _ = _coherent_spectrum(time, signal, f0, periods, points_per_period)
    other = spectrum[multiple * count]
    if other <= 0.0:
        raise MeasureError(f"no tone at {multiple} times f0")
    return 20.0 * math.log10(spectrum[count] / other)


def hd3_dbc(time, signal, f0, periods, points_per_period=64):
    """HD3 in dBc from a coherent FFT over the last whole periods of f0."""
    return harmonics(time, signal, f0, periods, points_per_period).hd3_dbc


# Noise

def integrated_noise(freq, density, f_low, f_high):
    """Rms of a noise density in V/sqrt(Hz) between f_low and f_high."""
    freq = _axis("frequency", freq, minimum=2, positive=True)
    density = _matching("density", density, freq)
    if np.any(density < 0.0):
        raise MeasureError("density: negative value")
    low = _scalar("f_low", f_low, positive=True)
    high = _scalar("f_high", f_high, positive=True)
    if low >= high:
        raise MeasureError(f"band {low:.6g} to {high:.6g} Hz is empty")
    if low < freq[0] or high > freq[-1]:
        raise MeasureError(
            f"band {low:.6g} to {high:.6g} Hz is not inside the sweep "
            f"({freq[0]:.6g} to {freq[-1]:.6g} Hz)")

    # Interpolate the band edges, then integrate the power
    power = density ** 2
    logs = np.log10(freq)
    edges = np.interp(np.log10([low, high]), logs, power)
    inside = (freq > low) & (freq < high)
    band_freq = np.concatenate(([low], freq[inside], [high]))
    band_power = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    area = np.sum(np.diff(band_freq) * (band_power[1:] + band_power[:-1]) / 2.0)
    return float(math.sqrt(area))


# Settling

def settle_time(time, reference, traces, tolerance=0.020):
    """Time after which every trace stays within tolerance of the reference."""
    time = _axis("time", time, minimum=2)
    if reference is not None and np.ndim(reference) == 0:
        level = np.full(time.size, _scalar("reference", reference))
    else:
        level = _matching("reference", reference, time)
    limit = _scalar("tolerance", tolerance, positive=True)
    if traces is None:
        raise MeasureError("traces: no data given")
    if isinstance(traces, np.ndarray) and traces.ndim == 1:
        raise MeasureError("traces: expected a list of vectors, got one vector")
    traces = list(traces)
    if not traces:
        raise MeasureError("traces: empty")

    latest = time[0]
    for number, trace in enumerate(traces):
        deviation = np.abs(_matching(f"trace {number}", trace, time) - level)
        if deviation[-1] > limit:
            raise MeasureError(
                f"trace {number} ends {deviation[-1] * 1e3:.3f} mV from the reference, "
                f"beyond {limit * 1e3:.3f} mV, so it never settles")
        outside = np.flatnonzero(deviation > limit)
        if outside.size == 0:
            continue

        # Interpolate the last exit from the band
        index = int(outside[-1])
        fraction = (deviation[index] - limit) / (deviation[index] - deviation[index + 1])
        settled = time[index] + fraction * (time[index + 1] - time[index])
        latest = max(latest, settled)
    return float(latest)


def dynamic_range_db(signal_rms, noise_rms):
    """Ratio of signal rms to noise rms in dB."""
    signal = _scalar("signal_rms", signal_rms, positive=True)
    noise = _scalar("noise_rms", noise_rms, positive=True)
    return 20.0 * math.log10(signal / noise)
