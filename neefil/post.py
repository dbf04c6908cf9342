"""Bench figures from ngspice data"""

import argparse
import math
import os
import re
import sys
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from neefil import measure
from neefil.measure import MeasureError

COARSE_CODES = range(11)
FINE_EDGES = (0, 15)
FINE_CODES = range(16)
STEP_RATIO = 1.618
NOISE_LOW_HZ = 1e3
SETTLE_TOLERANCE_V = 0.020
FIGURE_NAME = re.compile(r"[A-Za-z0-9_]+")

# wrdata prints every value as %e, so a cut or damaged token fails this
WRDATA_NUMBER = re.compile(r"[-+]?[0-9]+\.[0-9]+[eE][-+][0-9]{2,}")

# 100 mVpp differential sine
SIGNAL_RMS_V = 0.100 / (2.0 * math.sqrt(2.0))


# Readers

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, scale, columns=None, minimum=2):
    """Vector names and table of a file from ngspice wrdata with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header of vector names
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    if names[0] != scale:
        raise MeasureError(f"{path}: first column is '{names[0]}', '{scale}' expected")
    width = len(names)
    if columns is not None and width != columns:
        raise MeasureError(f"{path}: {width} columns, {columns} expected")
    if width < minimum:
        raise MeasureError(f"{path}: {width} columns, at least {minimum} expected")

    # Read the rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != width:
            raise MeasureError(
                f"{path}:{number}: {len(tokens)} values where the header names {width}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{' '.join(tokens)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: non-finite value")
        if not all(WRDATA_NUMBER.fullmatch(token) for token in tokens):
            raise MeasureError(f"{path}:{number}: cut or damaged number in '{' '.join(tokens)}'")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    return names, np.array(rows)


def read_settings(path, keys):
    """Numbers from lines of the form 'key = value'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        key, equals, text = line.partition("=")
        key = key.strip()
        try:
            value = float(text)
        except ValueError:
            value = None
        if not equals or not key or value is None or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: expected 'name = number', found '{line.strip()}'")
        if key in values:
            raise MeasureError(f"{path}:{number}: '{key}' given twice")
        values[key] = value
    if not values:
        raise MeasureError(f"{path}: empty file")
    missing = [key for key in keys if key not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


@contextmanager
def _about(path):
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def _ac_response(path):
    names, table = read_wrdata(path, "frequency", columns=3)
    if names[1] != names[2]:
        raise MeasureError(
            f"{path}: columns '{names[1]}' and '{names[2]}' are not the real and "
            f"imaginary parts of one vector")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


# Benches

def bench_ac(folder):
    cutoffs, gains, peaks, rejections, qualities = {}, {}, [], {}, {}
    for coarse in COARSE_CODES:
        for fine in FINE_EDGES:
            path = folder / f"ac_c{coarse}_f{fine}.dat"
            freq, response = _ac_response(path)
            with _about(path):
                frequency = measure.cutoff(freq, response)
                gains[coarse, fine] = measure.gain_at(freq, response, frequency / 10.0)
                peaks.append(measure.peaking(freq, response, frequency))
                rejections[coarse, fine] = measure.rejection_db(freq, response, frequency)
                qualities[coarse, fine] = measure.pole_q(freq, response, frequency)
            cutoffs[coarse, fine] = frequency

    # Take the bottom cutoff again with the outputs unloaded
    path = folder / "ac_c0_f0_unloaded.dat"
    freq, response = _ac_response(path)
    with _about(path):
        unloaded = measure.cutoff(freq, response)

    # Judge the bands from their edges at fine 0 and fine 15
    low = [cutoffs[coarse, FINE_EDGES[0]] for coarse in COARSE_CODES]
    high = [cutoffs[coarse, FINE_EDGES[-1]] for coarse in COARSE_CODES]
    overlap, _ = measure.band_overlap_pct(low, high)
    low_step, _ = measure.step_error_pct(low, STEP_RATIO)
    high_step, _ = measure.step_error_pct(high, STEP_RATIO)

    # Keep the sign of the gain furthest from 0 dB
    top, bottom = COARSE_CODES[-1], COARSE_CODES[0]
    figures = [
        ("fc_low_khz", cutoffs[bottom, FINE_EDGES[0]] / 1e3),
        ("fc_low_unloaded_khz", unloaded / 1e3),
        ("fc_high_mhz", cutoffs[top, FINE_EDGES[-1]] / 1e6),
        ("overlap_min_pct", overlap),
        ("gain_top_db", max((gains[top, fine] for fine in FINE_EDGES), key=abs)),
        ("gain_bottom_db", max((gains[bottom, fine] for fine in FINE_EDGES), key=abs)),
        ("peak_db", max(peaks)),
        ("step_err_f0_pct", low_step),
        ("step_err_f15_pct", high_step),
        ("rejection_min_db", min(rejections.values())),
    ]
    figures += [(f"fc_c{coarse}_f{fine}_hz", cutoffs[coarse, fine])
                for coarse in COARSE_CODES for fine in FINE_EDGES]
    figures += [(f"q_c{coarse}_f{fine}", qualities[coarse, fine])
                for coarse in COARSE_CODES for fine in FINE_EDGES]

    # Check the fine steps of the top band, where the plate zero follows the tail current
    for fine in FINE_CODES:
        if (top, fine) not in cutoffs:
            path = folder / f"ac_c{top}_f{fine}.dat"
            freq, response = _ac_response(path)
            with _about(path):
                cutoffs[top, fine] = measure.cutoff(freq, response)
    rise, _, fall, _ = measure.fine_steps_pct([cutoffs[top, fine] for fine in FINE_CODES])
    figures += [("fine_step_max_pct", rise), ("fine_step_min_pct", fall)]
    figures += [(f"fc_c{top}_f{fine}_hz", cutoffs[top, fine])
                for fine in FINE_CODES if fine not in FINE_EDGES]
    return figures, []


def bench_steps(folder):
    cutoffs = []
    for coarse in COARSE_CODES:
        path = folder / f"steps_c{coarse}.dat"
        freq, response = _ac_response(path)
        with _about(path):
            cutoffs.append(measure.cutoff(freq, response))
    error, worst = measure.step_error_pct(cutoffs, STEP_RATIO)
    figures = [("step_err_pct", error), ("step_worst", worst)]
    figures += [(f"fc_c{coarse}_hz", cutoffs[coarse]) for coarse in COARSE_CODES]
    return figures, []


def bench_gain(folder):
    figures = []
    for name, coarse, fine in (("top", 10, 15), ("bottom", 0, 0)):
        path = folder / f"gain_c{coarse}_f{fine}.dat"
        freq, response = _ac_response(path)
        with _about(path):
            frequency = measure.cutoff(freq, response)
            figures.append((f"gain_{name}_db", measure.gain_at(freq, response, frequency / 10.0)))
        figures.append((f"fc_c{coarse}_f{fine}_hz", frequency))
    return figures, []


def bench_hd3(folder):
    settings = read_settings(folder / "hd3.txt", ("f0", "periods"))
    path = folder / "hd3.dat"
    _, table = read_wrdata(path, "time", columns=2)
    with _about(path):
        result = measure.harmonics(table[:, 0], table[:, 1], settings["f0"], settings["periods"])
    figures = [
        ("hd3_dbc", result.hd3_dbc),
        ("hd2_dbc", result.hd2_dbc),
        ("vout_pp_mv", 2.0 * result.amplitude * 1e3),
    ]
    return figures, []


def bench_main(folder):
    settings = read_settings(folder / "main.txt", ("f0", "periods", "order"))
    path = folder / "main.dat"
    _, table = read_wrdata(path, "time", columns=2)
    with _about(path):
        rejection = measure.tone_ratio_db(
            table[:, 0], table[:, 1], settings["f0"], settings["periods"], settings["order"])
    return [("rejection_db", rejection)], []


def bench_noise(folder):
    settings = read_settings(folder / "noise.txt", ("fc",))
    path = folder / "noise.dat"
    _, table = read_wrdata(path, "frequency", columns=2)
    with _about(path):
        noise = measure.integrated_noise(table[:, 0], table[:, 1], NOISE_LOW_HZ, 2.0 * settings["fc"])
        ratio = measure.dynamic_range_db(SIGNAL_RMS_V, noise)
    return [("vn_uv", noise * 1e6), ("dr_db", ratio)], []


# Device groups of the noise budget, first match wins: (group, path pattern)
# An extracted array has no schematic device names, so its devices form one group
NOISE_GROUPS = [
    ("input pairs", r"\.xgm\d\.xcore\.xm[12]\."),
    ("tails", r"\.xgm\d\.xcore\.xmt\.|\.xgm\d\.xmtx\."),
    ("pmos mirrors", r"\.xgm\d\.xcore\.xmp"),
    ("trim branches", r"\.xgm\d\.xcore\."),
    ("mirror weights", r"\.xgm\d\.xarray\.xmw"),
    ("gate switches", r"\.xgm\d\.xarray\.xmt[np]|\.xgm\d\.xarray\.xmpd"),
    ("source switches", r"\.xgm\d\.xarray\.xms\d|\.xgm\d\.xarray\.xmon"),
    ("feeds", r"\.xgm\d\.xarray\.xm(feed|cas)"),
    ("sinks", r"\.xgm\d\.xarray\.xm(sink|stand)"),
    ("limiters", r"\.xgm\d\.xarray\.xmlim"),
    ("enable inverters", r"\.xgm\d\.xarray\.xmi[pn]"),
    ("extracted array", r"\.xgm\d\.xarray\."),
    ("cmfb", r"\.xcm[12]\."),
    ("bias and dac", r"\.x(bias|dac|zero)\."),
    ("plates", r"\.xc[12][pn]\."),
    ("testbench", r"."),
]
NOISE_LINE = re.compile(r"onoise_total_(.+?) = (\S+)")

# The device lines are not the sum of their generators, so the budget adds the generators
NOISE_GENERATOR = re.compile(
    r"(.+?)_(flicker|ibd|ibs|idid|ididedge|igd|igs|igig|rbulk|rdrain|rgate|rjund|rjuns|rsource|rwell"
    r"|thermal|1overf|body .+|end .+)")


def bench_noise_budget(folder):
    path = folder / "budget.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    groups = {name: 0.0 for name, _ in NOISE_GROUPS}
    total = fc = None
    devices = 0
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("inoise_"):
            continue
        if text.startswith("fc = "):
            fc = _number(path, number, text[5:])
            continue
        if text.startswith("onoise_total = "):
            total = _number(path, number, text[15:])
            continue
        match = NOISE_LINE.fullmatch(text)
        if not match:
            raise MeasureError(f"{path}: line {number}: '{text}' is not a noise total")
        generator = NOISE_GENERATOR.fullmatch(match[1])
        if not generator:
            continue
        value = _number(path, number, match[2])
        device = "." + generator[1] + "."
        group = next(group for group, pattern in NOISE_GROUPS if re.search(pattern, device))
        groups[group] += value ** 2
        devices += 1
    if total is None or fc is None or devices == 0:
        raise MeasureError(f"{path}: no fc, total or generator lines")

    # The devices must add up to the total, or a group was missed
    power = sum(groups.values())
    if abs(power / total ** 2 - 1.0) > 0.01:
        raise MeasureError(f"{path}: generators add up to {math.sqrt(power) * 1e6:.2f} uV, "
                           f"total is {total * 1e6:.2f} uV")
    figures = [("vn_uv", total * 1e6), ("fc_hz", fc), ("generators", devices)]
    for group, _ in NOISE_GROUPS:
        key = group.replace(" ", "_")
        figures.append((f"vn_{key}_uv", math.sqrt(groups[group]) * 1e6))
        figures.append((f"share_{key}_pct", groups[group] / power * 100.0))
    return figures, []


def _number(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}: line {number}: '{text}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{path}: line {number}: {value} is not a noise figure")
    return value


def _settle_files(folder, prefix, figure):
    """Settling time of every PREFIX_*.dat file, and the worst of them."""
    paths = sorted(folder.glob(f"{prefix}_*.dat"))
    if not paths:
        raise MeasureError(f"{folder}: no {prefix}_*.dat files")

    # Measure every file, so one that never settles still shows the others
    figures, problems, times = [], [], []
    for path in paths:
        name = path.stem[len(prefix) + 1:]
        try:
            if not FIGURE_NAME.fullmatch(name):
                raise MeasureError(f"{path}: '{name}' cannot form a figure name")
            _, table = read_wrdata(path, "time", minimum=3)
            with _about(path):
                settled = measure.settle_time(
                    table[:, 0], table[:, 1], list(table[:, 2:].T), SETTLE_TOLERANCE_V)
        except MeasureError as error:
            problems.append(str(error))
            continue
        times.append(settled)
        figures.append((f"{figure}_{name}_us", settled * 1e6))
    if not problems:
        figures.insert(0, (f"{figure}_us", max(times) * 1e6))
    return figures, problems


def bench_startup(folder):
    return _settle_files(folder, "startup", "settle")


def bench_presets(folder):
    return _settle_files(folder, "presets", "recovery")


# Register and filter in one transient

COSIM_VECTORS = ["time", "out", "cm", "reference",
                 "v(en5)", "v(en4)", "v(en3)", "v(en2)", "v(en1)", "v(en0)",
                 "v(fine3)", "v(fine2)", "v(fine1)", "v(fine0)"]
COSIM_SETTINGS = ("f0", "periods", "order", "load_edge", "vdd",
                  "en_reset", "en_loaded", "fine_reset", "fine_loaded")
PIN_SWITCH_S = 20e-9
PIN_MARGIN = 0.1
ENVELOPE_TOLERANCE = 0.01
STEADY_HARMONICS = (1, 2, 3)
STEADY_POINTS_PER_PERIOD = 256


def _word(levels):
    """Pins as a number, most significant first."""
    return int(sum(int(bit) << shift for shift, bit in enumerate(reversed(levels))))


def _pin_figures(time, pins, vdd, edge, reset_word, loaded_word):
    """Words read before and after the load edge, pins off their expected rail, switching time."""
    count = pins.shape[1]
    high = pins > 0.5 * vdd
    before = int(np.searchsorted(time, edge, side="left")) - 1
    if before < 0:
        raise MeasureError(f"no sample before the load edge at {edge:.6g} s")

    # Count the pins that leave their expected rail outside the switching window
    errors = 0
    outside = (time < edge) | (time > edge + PIN_SWITCH_S)
    for index in range(count):
        shift = count - 1 - index
        expected = np.where(time < edge, (reset_word >> shift) & 1, (loaded_word >> shift) & 1) * vdd
        if np.any(np.abs(pins[outside, index] - expected[outside]) > PIN_MARGIN * vdd):
            errors += 1

    # Time the last crossing of mid-supply after the edge
    final = high[-1]
    moved = np.flatnonzero(np.any(high != final, axis=1) & (time >= time[before]))
    switch = 0.0
    if moved.size:
        index = int(moved[-1])
        crossing = time[index]
        for pin in np.flatnonzero(high[index] != final):
            start, end = pins[index, pin] - 0.5 * vdd, pins[index + 1, pin] - 0.5 * vdd
            fraction = start / (start - end)
            crossing = max(crossing, time[index] + fraction * (time[index + 1] - time[index]))
        switch = max(crossing - edge, 0.0)
    return _word(high[before]), _word(final), errors, switch


def _steady_state(time, signal, f0, periods, order):
    """Fit of DC, the wanted tone's low harmonics and the blocker over the last whole periods."""
    span = periods / f0
    start = time[-1] - span
    points = int(periods * STEADY_POINTS_PER_PERIOD)
    grid = start + np.arange(points) * (span / points)
    orders = (*STEADY_HARMONICS, order)

    def basis(at):
        phase = 2.0 * math.pi * f0 * np.asarray(at)[:, None] * np.array(orders)[None, :]
        return np.hstack([np.ones((phase.shape[0], 1)), np.cos(phase), np.sin(phase)])

    coefficients, *_ = np.linalg.lstsq(basis(grid), np.interp(grid, time, signal), rcond=None)
    wanted = math.hypot(coefficients[1], coefficients[1 + len(orders)])
    return (lambda at: basis(at) @ coefficients), wanted, start


def bench_cosim(folder):
    settings = read_settings(folder / "cosim.txt", COSIM_SETTINGS)
    path = folder / "cosim.dat"
    names, table = read_wrdata(path, "time", columns=len(COSIM_VECTORS))
    if names != COSIM_VECTORS:
        raise MeasureError(f"{path}: columns {' '.join(names)}, expected {' '.join(COSIM_VECTORS)}")
    f0, periods, order = settings["f0"], settings["periods"], settings["order"]
    edge, vdd = settings["load_edge"], settings["vdd"]
    for key, width in (("en_reset", 6), ("en_loaded", 6), ("fine_reset", 4), ("fine_loaded", 4)):
        if settings[key] != round(settings[key]) or not 0 <= settings[key] < 2 ** width:
            raise MeasureError(
                f"{folder / 'cosim.txt'}: {key} = {settings[key]} is not a word of {width} pins")
    if vdd <= 0.0:
        raise MeasureError(f"{folder / 'cosim.txt'}: vdd = {vdd} is not a supply")

    with _about(path):
        time, out, cm, reference = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
        rejection = measure.tone_ratio_db(time, out, f0, periods, order)

        # Check that the analysis window lies after the load edge
        steady, wanted, window = _steady_state(time, out, f0, periods, round(order))
        if not time[0] < edge < window:
            raise MeasureError(
                f"load edge at {edge:.6g} s does not lie between the start of the record "
                f"({time[0]:.6g} s) and the analysis window ({window:.6g} s)")

        # Settle the common mode onto vcm and the output onto its steady state
        first = int(np.searchsorted(time, edge, side="right")) - 1
        after = slice(first, None)
        settled_cm = measure.settle_time(time[after], reference[after], [cm[after]], SETTLE_TOLERANCE_V)
        settled_out = measure.settle_time(
            time[after], steady(time[after]), [out[after]], ENVELOPE_TOLERANCE * wanted)
        settle_cm, settle_out = max(settled_cm - edge, 0.0), max(settled_out - edge, 0.0)
        if edge + max(settle_cm, settle_out) > window:
            raise MeasureError(
                f"outputs settle {max(settle_cm, settle_out) * 1e6:.4g} us after the load edge, "
                f"inside the analysis window, which starts {(window - edge) * 1e6:.4g} us after it")
        excursion = float(np.max(np.abs(cm[after] - reference[after])))

        # Read the code pins
        en_before, en_after, en_errors, en_switch = _pin_figures(
            time, table[:, 4:10], vdd, edge, int(settings["en_reset"]), int(settings["en_loaded"]))
        fine_before, fine_after, fine_errors, fine_switch = _pin_figures(
            time, table[:, 10:14], vdd, edge, int(settings["fine_reset"]), int(settings["fine_loaded"]))

    figures = [
        ("rejection_db", rejection),
        ("settle_us", max(settle_cm, settle_out) * 1e6),
        ("settle_cm_us", settle_cm * 1e6),
        ("settle_envelope_us", settle_out * 1e6),
        ("cm_excursion_mv", excursion * 1e3),
        ("en_before", en_before),
        ("en_after", en_after),
        ("fine_before", fine_before),
        ("fine_after", fine_after),
        ("pin_errors", en_errors + fine_errors),
        ("switch_ns", max(en_switch, fine_switch) * 1e9),
    ]
    return figures, []


BENCHES = {
    "ac": bench_ac,
    "steps": bench_steps,
    "gain": bench_gain,
    "hd3": bench_hd3,
    "main": bench_main,
    "noise": bench_noise,
    "noise_budget": bench_noise_budget,
    "startup": bench_startup,
    "presets": bench_presets,
    "cosim": bench_cosim,
}


# Command line

def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m neefil.post",
        description="Print a bench's figures from the ngspice files its deck wrote.")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--dir", type=Path, default=None,
                        help="folder of the data files (default: $SIGNOFF_DIR, else the current folder)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or Path(os.environ.get("SIGNOFF_DIR") or ".")
    prefix = f"neefil.post {arguments.bench}"

    if not folder.is_dir():
        print(f"{prefix}: {folder}: no such folder", file=sys.stderr)
        return 1
    try:
        figures, problems = BENCHES[arguments.bench](folder)
    except MeasureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {_format(value)}")
    sys.stdout.flush()
    for problem in problems:
        print(f"{prefix}: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
