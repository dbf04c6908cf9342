"""Generate the measurement test cases"""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

HERE = Path(__file__).resolve().parent
HALF_POWER = 0.5
POINTS_PER_DECADE = 40
SEED = 20240611


# Writers in ngspice wrdata layout

def write_wrdata(path, names, columns):
    table = np.column_stack(columns)
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)} ({len(table)} rows)")


def write_figures(path, figures):
    lines = [f"{name} = {value:.9g}" if isinstance(value, float) else f"{name} = {value}"
             for name, value in figures]
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


# Ideal biquad

def biquad(freq, natural, quality, gain):
    s = 1j * freq / natural
    return gain / (1.0 + s / quality + s * s)


def biquad_db(freq, natural, quality, gain):
    return 20.0 * np.log10(np.abs(biquad(freq, natural, quality, gain)))


def exact_cutoff(natural, quality):
    # Solve |H(fc)|^2 = |H(fc/10)|^2 / 2 on the closed form
    def power(frequency):
        return abs(biquad(frequency, natural, quality, 1.0)) ** 2

    return brentq(lambda frequency: power(frequency) - HALF_POWER * power(frequency / 10.0),
                  0.3 * natural, 3.0 * natural, xtol=1e-9 * natural)


def exact_peak_db(natural, quality, fc, start):
    # Peak of a biquad lies at f0 sqrt(1 - 1/(2 Q^2)) when Q exceeds 1/sqrt(2)
    reference = biquad_db(fc / 10.0, natural, quality, 1.0)
    if quality > 1.0 / math.sqrt(2.0):
        top = natural * math.sqrt(1.0 - 1.0 / (2.0 * quality * quality))
    else:
        top = start
    return float(biquad_db(top, natural, quality, 1.0) - reference)


def sweep(natural):
    # Take the points of a sweep from 1 kHz that fall between f0/15 and 5 f0
    first = math.ceil(POINTS_PER_DECADE * math.log10(natural / 15.0 / 1e3))
    last = math.floor(POINTS_PER_DECADE * math.log10(5.0 * natural / 1e3))
    return 1e3 * 10.0 ** (np.arange(first, last + 1) / POINTS_PER_DECADE)


def write_ac(path, natural, quality, gain):
    freq = sweep(natural)
    response = biquad(freq, natural, quality, gain)
    write_wrdata(path, ["frequency", "v(outp,outn)", "v(outp,outn)"],
                 [freq, response.real, response.imag])
    return freq


# Bench ac

def make_ac(folder):
    folder.mkdir(exist_ok=True)
    low_spread = [0.0, 0.01, -0.02, 0.015, 0.0, -0.01, 0.02, 0.0, 0.01, -0.015, 0.0]
    span_spread = [0.0, 0.02, -0.03, 0.0, 0.01, 0.0, -0.06, 0.02, 0.0, 0.03, 0.0]
    gains_db = {(0, 0): -0.42, (0, 15): 0.20, (10, 0): -0.12, (10, 15): 0.31}
    qualities = {(9, 15): 0.85, (3, 0): 0.62}
    inverted = {(5, 0)}

    cutoffs, gains, peaks, rejections, fitted = {}, {}, [], [], {}
    for coarse in range(11):
        low = 64e3 * 1.618 ** coarse * (1.0 + low_spread[coarse])
        for fine, natural in ((0, low), (15, low * 2.1 * (1.0 + span_spread[coarse]))):
            key = (coarse, fine)
            quality = qualities.get(key, 1.0 / math.sqrt(2.0))
            gain_db = gains_db.get(key, 0.05 * (coarse % 3) - 0.05)
            gain = 10.0 ** (gain_db / 20.0) * (-1.0 if key in inverted else 1.0)
            freq = write_ac(folder / f"ac_c{coarse}_f{fine}.dat", natural, quality, gain)

            fc = exact_cutoff(natural, quality)
            cutoffs[key] = fc
            gains[key] = gain_db + float(biquad_db(fc / 10.0, natural, quality, 1.0))
            peaks.append(exact_peak_db(natural, quality, fc, freq[0]))
            rejections.append(float(biquad_db(fc / 4.0, natural, quality, 1.0)
                                    - biquad_db(4.0 * fc, natural, quality, 1.0)))
            fitted[key] = quality

    # Write the bottom code unloaded, 5 % faster with a higher Q
    natural, quality = 64e3 * 1.05, 0.74
    write_ac(folder / "ac_c0_f0_unloaded.dat", natural, quality, 10.0 ** (-0.40 / 20.0))
    unloaded = exact_cutoff(natural, quality)

    # Derive the bench figures from the closed-form cutoffs
    low = np.array([cutoffs[coarse, 0] for coarse in range(11)])
    high = np.array([cutoffs[coarse, 15] for coarse in range(11)])
    overlaps = (high[:-1] / low[1:] - 1.0) * 100.0
    figures = [
        ("fc_low_khz", cutoffs[0, 0] / 1e3),
        ("fc_low_unloaded_khz", unloaded / 1e3),
        ("fc_high_mhz", cutoffs[10, 15] / 1e6),
        ("overlap_min_pct", float(overlaps.min())),
        ("gain_top_db", max(gains[10, 0], gains[10, 15], key=abs)),
        ("gain_bottom_db", max(gains[0, 0], gains[0, 15], key=abs)),
        ("peak_db", max(peaks)),
        ("step_err_f0_pct", float(np.max(np.abs(low[1:] / low[:-1] / 1.618 - 1.0)) * 100.0)),
        ("step_err_f15_pct", float(np.max(np.abs(high[1:] / high[:-1] / 1.618 - 1.0)) * 100.0)),
        ("rejection_min_db", min(rejections)),
    ]
    figures += [(f"fc_c{coarse}_f{fine}_hz", cutoffs[coarse, fine])
                for coarse in range(11) for fine in (0, 15)]
    figures += [(f"q_c{coarse}_f{fine}", fitted[coarse, fine])
                for coarse in range(11) for fine in (0, 15)]

    # Write the inner fine codes of the top band, with a jump at 8 and a dip at 11
    bumps = {8: 0.08, 11: -0.05}
    edge_low, edge_high = cutoffs[10, 0], cutoffs[10, 15]
    for fine in range(1, 15):
        natural = edge_low * (edge_high / edge_low) ** (fine / 15.0) * (1.0 + bumps.get(fine, 0.0))
        write_ac(folder / f"ac_c10_f{fine}.dat", natural, 1.0 / math.sqrt(2.0), 1.0)
        cutoffs[10, fine] = exact_cutoff(natural, 1.0 / math.sqrt(2.0))
    top = np.array([cutoffs[10, fine] for fine in range(16)])
    rises = (top[1:] / top[:-1] - 1.0) * 100.0
    figures += [("fine_step_max_pct", float(rises.max())), ("fine_step_min_pct", float(rises.min()))]
    figures += [(f"fc_c10_f{fine}_hz", cutoffs[10, fine]) for fine in range(1, 15)]
    write_figures(folder / "expected.txt", figures)


# Bench steps

def make_steps(folder):
    folder.mkdir(exist_ok=True)
    ratios = [1.62, 1.60, 1.65, 1.58, 1.72, 1.61, 1.63, 1.55, 1.66, 1.59]
    naturals = 150e3 * np.cumprod([1.0] + ratios)
    cutoffs = []
    for coarse, natural in enumerate(naturals):
        write_ac(folder / f"steps_c{coarse}.dat", natural, 1.0 / math.sqrt(2.0), 1.0)
        cutoffs.append(exact_cutoff(natural, 1.0 / math.sqrt(2.0)))
    errors = [abs(ratio / 1.618 - 1.0) * 100.0 for ratio in ratios]
    worst = int(np.argmax(errors))
    figures = [("step_err_pct", errors[worst]), ("step_worst", worst)]
    figures += [(f"fc_c{coarse}_hz", cutoffs[coarse]) for coarse in range(11)]
    write_figures(folder / "expected.txt", figures)


# Bench gain

def make_gain(folder):
    folder.mkdir(exist_ok=True)
    figures = []
    for name, coarse, fine, natural, gain_db in (("top", 10, 15, 13.8e6, 0.27),
                                                 ("bottom", 0, 0, 61e3, -0.44)):
        quality = 1.0 / math.sqrt(2.0)
        write_ac(folder / f"gain_c{coarse}_f{fine}.dat", natural, quality, 10.0 ** (gain_db / 20.0))
        fc = exact_cutoff(natural, quality)
        figures.append((f"gain_{name}_db", gain_db + float(biquad_db(fc / 10.0, natural, quality, 1.0))))
        figures.append((f"fc_c{coarse}_f{fine}_hz", fc))
    write_figures(folder / "expected.txt", figures)


# Bench hd3

def make_hd3(folder):
    folder.mkdir(exist_ok=True)
    rng = np.random.default_rng(SEED)
    fundamental, periods, amplitude = 2.5e6, 4, 0.050
    hd2_dbc, hd3_dbc = -58.0, -46.0
    period = 1.0 / fundamental

    # Draw a non-uniform time axis over six periods
    steps = rng.uniform(0.4, 1.0, size=400) * period / 40.0
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 6.0 * period]
    time = np.append(time, 6.0 * period)

    # Add a start-up burst that dies before the last four periods
    phase = 2.0 * math.pi * fundamental * time
    signal = (1.5e-3
              + amplitude * np.sin(phase + 0.3)
              + amplitude * 10.0 ** (hd2_dbc / 20.0) * np.sin(2.0 * phase + 1.1)
              + amplitude * 10.0 ** (hd3_dbc / 20.0) * np.sin(3.0 * phase - 0.7)
              + np.where(time < 1.5 * period, 0.02 * np.sin(0.5 * phase) ** 2, 0.0))
    write_wrdata(folder / "hd3.dat", ["time", "v(outp)-v(outn)"], [time, signal])
    (folder / "hd3.txt").write_text(f"f0 = {fundamental:.6e}\nperiods = {periods}\n")
    print(f"wrote {(folder / 'hd3.txt').relative_to(HERE)}")
    write_figures(folder / "expected.txt",
                  [("hd3_dbc", hd3_dbc), ("hd2_dbc", hd2_dbc), ("vout_pp_mv", 2.0 * amplitude * 1e3)])


# Bench main

def make_main(folder):
    folder.mkdir(exist_ok=True)
    rng = np.random.default_rng(SEED + 1)
    fundamental, periods, order, rejection_db = 1.0e6, 4, 16, 23.5
    period = 1.0 / fundamental

    # Draw a time axis fine enough for the blocker
    steps = rng.uniform(0.4, 1.0, size=4000) * period / 400.0
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < 6.0 * period]
    time = np.append(time, 6.0 * period)

    # Add the wanted tone and the filtered blocker
    phase = 2.0 * math.pi * fundamental * time
    signal = (0.040 * np.sin(phase + 0.2)
              + 0.040 * 10.0 ** (-rejection_db / 20.0) * np.sin(order * phase - 1.3))
    write_wrdata(folder / "main.dat", ["time", "v(outp)-v(outn)"], [time, signal])
    (folder / "main.txt").write_text(f"f0 = {fundamental:.6e}\nperiods = {periods}\norder = {order}\n")
    print(f"wrote {(folder / 'main.txt').relative_to(HERE)}")
    write_figures(folder / "expected.txt", [("rejection_db", rejection_db)])


# Bench noise

def make_noise(folder):
    folder.mkdir(exist_ok=True)
    cutoff, white, flicker = 10e6, 22e-9, 6.46e-10
    freq = 100.0 * 10.0 ** (np.arange(0, 6 * 20 + 1) / 20.0)
    density = np.sqrt(white ** 2 + flicker / freq)
    write_wrdata(folder / "noise.dat", ["frequency", "onoise_spectrum"], [freq, density])
    (folder / "noise.txt").write_text(f"fc = {cutoff:.6e}\n")
    print(f"wrote {(folder / 'noise.txt').relative_to(HERE)}")

    # Integrate white and 1/f power in closed form
    low, high = 1e3, 2.0 * cutoff
    noise = math.sqrt(white ** 2 * (high - low) + flicker * math.log(high / low))
    signal = 0.100 / (2.0 * math.sqrt(2.0))
    write_figures(folder / "expected.txt",
                  [("vn_uv", noise * 1e6), ("dr_db", 20.0 * math.log10(signal / noise))])


# Bench startup

# Bench noise_budget

def make_noise_budget(folder):
    folder.mkdir(exist_ok=True)
    pair = "n.xdut.xcore.xgm1.xcore.xm1.nsg13_lv_pmos"
    weight = "n.xdut.xcore.xgm2.xarray.xmw2_5.nsg13_lv_nmos"
    plate = "n.xdut.xcore.xc2p.xr4.nr1"
    # generators in V rms over the band, with the device lines that must be left out
    lines = [
        "fc = 1.38E+07",
        "inoise_total = 3.0e-04",
        f"inoise_total_{pair}_idid = 5.0e-05",
        f"onoise_total_{pair} = 9.9e-05",
        f"onoise_total_{pair}_flicker = 0.0e+00",
        f"onoise_total_{pair}_flicker = 3.0e-05",
        f"onoise_total_{pair}_idid = 4.0e-05",
        f"onoise_total_{weight} = 8.8e-05",
        f"onoise_total_{weight}_idid = 2.0e-05",
        f"onoise_total_{plate} = 7.7e-05",
        f"onoise_total_{plate}_body thermal noise = 1.0e-05",
        "onoise_total_rinp_thermal = 2.0e-05",
    ]
    total = math.sqrt(3e-5 ** 2 + 4e-5 ** 2 + 2e-5 ** 2 + 1e-5 ** 2 + 2e-5 ** 2)
    lines.insert(2, f"onoise_total = {total:.10e}")
    (folder / "budget.txt").write_text("\n".join(lines) + "\n")
    print("wrote noise_budget/budget.txt")
    groups = {"input_pairs": 5e-5, "mirror_weights": 2e-5, "plates": 1e-5, "testbench": 2e-5}
    names = ["input_pairs", "tails", "pmos_mirrors", "trim_branches", "mirror_weights", "gate_switches",
             "source_switches", "feeds", "sinks", "limiters", "enable_inverters", "extracted_array", "cmfb",
             "bias_and_dac",
             "plates", "testbench"]
    figures = [("vn_uv", total * 1e6), ("fc_hz", 1.38e7), ("generators", 6)]
    for name in names:
        value = groups.get(name, 0.0)
        figures += [(f"vn_{name}_uv", value * 1e6), (f"share_{name}_pct", (value / total) ** 2 * 100.0)]
    write_figures(folder / "expected.txt", figures)


def startup_time(rng, corners):
    steps = rng.uniform(0.5, 1.5, size=400) * 1e-6
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.union1d(time[time < 300e-6], np.array(corners + [300e-6]))
    return time


def make_startup(folder, bad_folder):
    folder.mkdir(exist_ok=True)
    rng = np.random.default_rng(SEED + 1)
    tolerance = 0.020

    # Write code 0 with an offset exponential and a ramp
    time = startup_time(rng, [])
    vcm = 0.55 * (1.0 - np.exp(-time / 3e-6))
    tau, start, offset = 20e-6, 0.3, 0.005
    exponential = vcm + offset + start * np.exp(-time / tau)
    ramp = np.minimum(0.01 * time * 1e6, 0.55)
    write_wrdata(folder / "startup_c0.dat", ["time", "v(vcm)", "v1cm", "v2cm"],
                 [time, vcm, exponential, ramp])
    settle_c0 = max(tau * math.log(start / (tolerance - offset)), (0.55 - tolerance) / 0.01 * 1e-6)

    # Write code 10 with a fast exponential and a late glitch
    corners = [250e-6, 255e-6, 270e-6, 275e-6]
    time = startup_time(rng, corners)
    vcm = 0.55 * (1.0 - np.exp(-time / 3e-6))
    fast = vcm - 0.25 * np.exp(-time / 5e-6)
    glitch = vcm + np.interp(time, corners, [0.0, 0.030, 0.030, 0.0])
    write_wrdata(folder / "startup_c10.dat", ["time", "v(vcm)", "v1cm", "v2cm"],
                 [time, vcm, fast, glitch])
    settle_c10 = max(5e-6 * math.log(0.25 / tolerance), 270e-6 + 5e-6 * (0.010 / 0.030))

    write_figures(folder / "expected.txt", [
        ("settle_us", max(settle_c0, settle_c10) * 1e6),
        ("settle_c0_us", settle_c0 * 1e6),
        ("settle_c10_us", settle_c10 * 1e6),
    ])

    # Write a trace that ends 30 mV above vcm, so never settles
    time = startup_time(rng, [])
    vcm = np.full(time.size, 0.55)
    write_wrdata(bad_folder / "startup_never.dat", ["time", "v(vcm)", "v1cm"],
                 [time, vcm, vcm + 0.030 + 0.2 * np.exp(-time / 10e-6)])


# Bench presets

def make_presets(folder):
    folder.mkdir(exist_ok=True)
    rng = np.random.default_rng(SEED + 2)
    tolerance = 0.020
    vcm = 0.45

    # Write each case as an exponential from its rail onto vcm
    cases = [("c0_rail0", 0.0, 120e-6), ("c0_rail1", 1.2, 90e-6),
             ("c10_rail0", 0.0, 2e-6), ("c10_rail1", 1.2, 3e-6)]
    figures = []
    for name, rail, tau in cases:
        steps = rng.uniform(0.5, 1.5, size=800) * tau / 40.0
        time = np.concatenate(([0.0], np.cumsum(steps)))
        time = np.union1d(time[time < 20.0 * tau], [20.0 * tau])
        start = rail - vcm
        trace = vcm + start * np.exp(-time / tau)
        write_wrdata(folder / f"presets_{name}.dat", ["time", "v(vcm)", "v1cm", "v2cm"],
                     [time, np.full(time.size, vcm), trace, vcm + 0.5 * (trace - vcm)])
        figures.append((f"recovery_{name}_us", tau * math.log(abs(start) / tolerance) * 1e6))
    figures.insert(0, ("recovery_us", max(value for _, value in figures)))
    write_figures(folder / "expected.txt", figures)


# Bench cosim

COSIM_PINS = ["v(en5)", "v(en4)", "v(en3)", "v(en2)", "v(en1)", "v(en0)",
              "v(fine3)", "v(fine2)", "v(fine1)", "v(fine0)"]


def pin_wave(time, vdd, before, after, start):
    # Ramp a pin from its reset level to its loaded level over 4 ns from start
    low, high = 1e-7, vdd - 3e-5
    first, last = (high if before else low), (high if after else low)
    return np.interp(time, [start, start + 4e-9], [first, last])


def make_cosim(folder):
    folder.mkdir(exist_ok=True)
    rng = np.random.default_rng(SEED + 3)
    fundamental, order, rejection_db, vdd, vcm = 2.5e6, 16, 24.5, 1.2, 0.45
    period, edge = 1.0 / fundamental, 451e-9
    wanted, offset, tolerance = 0.025, 0.4e-3, 0.01
    tau_out, tau_cm = 50e-9, 400e-9
    blocker = wanted * 10.0 ** (-rejection_db / 20.0)

    # Draw a time axis with the load edge and the pin ramps on it
    steps = rng.uniform(0.4, 1.0, size=4000) * period / 150.0
    time = np.concatenate(([0.0], np.cumsum(steps)))
    stop = edge + 10.0 * period
    ramps = [edge + 2e-9, edge + 3e-9, edge + 6e-9, edge + 7e-9]
    time = np.union1d(time[time < stop], [edge, *ramps, stop])

    # Code 5 before the edge, then the steady state with a decaying offset of 30 mV
    phase = 2.0 * math.pi * fundamental * time
    late = time >= edge
    steady = (offset + wanted * np.sin(phase + 0.4) + blocker * np.sin(order * phase - 0.9)
              + 2e-4 * np.sin(2.0 * phase) + 1e-4 * np.sin(3.0 * phase + 1.0))
    early = 0.004 * np.sin(phase - 1.2) + 0.0003 * np.sin(order * phase + 0.5)
    transient = 0.030 * np.exp(-(time - edge) / tau_out)
    out = np.where(late, steady + transient, early)

    # Common mode 3 mV under vcm, stepped a further 40 mV down at the edge
    reference = np.full(time.size, vcm)
    cm = reference - 0.003 - np.where(late, 0.040 * np.exp(-(time - edge) / tau_cm), 0.0)

    # Pins from 001000 to 000001 and fine 8 held
    reset_en, loaded_en = [0, 0, 1, 0, 0, 0], [0, 0, 0, 0, 0, 1]
    pins = [pin_wave(time, vdd, before, after, edge + (2e-9 if before else 3e-9))
            for before, after in zip(reset_en, loaded_en)]
    pins += [pin_wave(time, vdd, bit, bit, edge) for bit in (1, 0, 0, 0)]
    write_wrdata(folder / "cosim.dat", ["time", "out", "cm", "reference", *COSIM_PINS],
                 [time, out, cm, reference, *pins])
    (folder / "cosim.txt").write_text(
        f"f0 = {fundamental:.6e}\nperiods = 8\norder = {order}\nload_edge = {edge:.6e}\n"
        f"vdd = {vdd}\nen_reset = 8\nen_loaded = 1\nfine_reset = 8\nfine_loaded = 8\n")
    print(f"wrote {(folder / 'cosim.txt').relative_to(HERE)}")

    # Settle both exponentials in closed form
    settle_out = tau_out * math.log(0.030 / (tolerance * wanted))
    settle_cm = tau_cm * math.log(0.040 / (0.020 - 0.003))
    write_figures(folder / "expected.txt", [
        ("rejection_db", rejection_db),
        ("settle_us", max(settle_out, settle_cm) * 1e6),
        ("settle_cm_us", settle_cm * 1e6),
        ("settle_envelope_us", settle_out * 1e6),
        ("cm_excursion_mv", 43.0),
        ("en_before", 8),
        ("en_after", 1),
        ("fine_before", 8),
        ("fine_after", 8),
        ("pin_errors", 0),
        ("switch_ns", 5.0),
    ])


def main():
    bad_folder = HERE / "bad"
    bad_folder.mkdir(exist_ok=True)
    make_ac(HERE / "ac")
    make_steps(HERE / "steps")
    make_gain(HERE / "gain")
    make_hd3(HERE / "hd3")
    make_main(HERE / "main")
    make_noise(HERE / "noise")
    make_noise_budget(HERE / "noise_budget")
    make_startup(HERE / "startup", bad_folder)
    make_presets(HERE / "presets")
    make_cosim(HERE / "cosim")
    print("done")


if __name__ == "__main__":
    main()
