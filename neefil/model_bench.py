"""OTA model bench"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from neefil import measure
from neefil.measure import MeasureError
from neefil.post import COARSE_CODES, FINE_CODES, FINE_EDGES, STEP_RATIO, read_settings, read_wrdata

ROOT = Path.cwd()
MODEL_OSDI = Path("build/model/ota.osdi")
BLOCK_DECK = Path("model/ota_block.sp")
FINE_DECK = Path("model/ota_fine.sp")
FILTER_DECK = Path("model/filter.sp")
MODEL_DECK = Path("model/filter_model.sp")
TRANSIENT_DECK = Path("model/hd3_model.sp")

FINE_NOMINAL = 8
COARSE_TOP = COARSE_CODES[-1]

# The block benches sense each output through this resistor into a common-mode loop
SENSE_OHM = 1e6

# Admittances are fitted from a quarter to twice the nominal cutoff, where they set the
# filter's poles
ADMITTANCE_BAND = (0.25, 2.0)

# The block bench's outputs must sit this close to vcm
CM_LIMIT = 0.020

# A transconductance fit worse than this fails the bench
FIT_LIMIT = 0.02

ERROR_LINE = re.compile(r"error|interrupted|too small|singular|aborted", re.IGNORECASE)

MODEL_PARAMETERS = ("gm", "a3", "fx", "fp", "fq", "go", "co", "ci", "vcm")


class SimulationError(Exception):
    pass


# Simulation

def _spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    text = (kit / "libs.tech/ngspice/.spiceinit").read_text()
    text = text.replace("$PDK_ROOT/$PDK", str(kit))
    osdi = ROOT / MODEL_OSDI
    if not osdi.is_file():
        raise SimulationError(f"{osdi}: model not compiled (make model)")
    text += f"\n* Neefil OTA model, and the project for the benches' includes\nosdi '{osdi}'\n"
    text += f"setcs sourcepath = ( $sourcepath {ROOT} )\n"
    (folder / ".spiceinit").write_text(text)


def run_deck(folder, name, template, done, fills=None):
    """Write a deck from its template with the sign-off header and cells, and run it."""
    text = (ROOT / template).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    for marker, lines in (fills or {}).items():
        if marker not in body:
            raise SimulationError(f"{template}: no line '{marker}' to fill")
        body = body.replace(marker, lines)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it as a signoff bench)")
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")

    # Run ngspice and read its log
    print(f"model bench: running {name}", flush=True)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"model bench: {name} done, {used - before:.1f} s of CPU", flush=True)
    lines = log.read_text(errors="replace").splitlines()
    problems = [line for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0 or problems or done not in lines:
        shown = "; ".join(problems[:3]) or f"no '{done}' line"
        raise SimulationError(f"{name}: ngspice exit {result.returncode}: {shown} (see {log})")


# Readers

class _about:
    def __init__(self, path):
        self.path = path

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if isinstance(error, MeasureError):
            raise MeasureError(f"{self.path}: {error}") from None
        return False


def _complex_table(path, scale, names):
    header, table = read_wrdata(path, scale, columns=1 + 2 * len(names))
    columns = {}
    for index, name in enumerate(names):
        real, imaginary = header[1 + 2 * index], header[2 + 2 * index]
        if real != name or imaginary != name:
            raise MeasureError(f"{path}: columns {1 + 2 * index} and {2 + 2 * index} are not '{name}'")
        columns[name] = table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index]
    return table[:, 0], columns


# Fits

@dataclass
class Transconductance:
    gm: float
    fx: float
    fp: float
    fq: float
    error: float


def transconductance_response(frequency, gm, fx, fp, fq):
    """Model OTA's short-circuit transconductance."""
    s = 1j * np.asarray(frequency)
    mirror = gm / ((1.0 + s / fx) * (1.0 + s / fp))
    return 0.5 * mirror * (1.0 + 1.0 / (1.0 + s / fq))


# Starting poles of the fit, as multiples of the sweep's nominal cutoff (fx, fp, fq): the
# feed pole far out, or near the mirror pole where the low codes' weak-inversion feed sits
FIT_STARTS = ((25.0, 3.0, 6.0), (3.0, 3.0, 1e3), (1.5, 6.0, 1e3), (6.0, 1.5, 3.0))


def fit_transconductance(frequency, response):
    """gm and the three poles, from a sweep that reaches a few times the cutoff."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    nominal = frequency[-1] / 4.0
    lower = np.log([abs(response[0]) / 2.0, frequency[0], frequency[0], frequency[0]])
    upper = np.log([abs(response[0]) * 2.0, 1e11, 1e11, 1e11])

    def residual(parameters):
        values = np.exp(parameters)
        error = (response - transconductance_response(frequency, *values)) / np.abs(response)
        return np.concatenate([error.real, error.imag])

    # Keep the best of a few starts, because the low codes' poles are near-equal
    best = None
    for multiples in FIT_STARTS:
        start = np.log([abs(response[0])] + [multiple * nominal for multiple in multiples])
        solution = least_squares(residual, np.clip(start, lower, upper), bounds=(lower, upper),
                                 max_nfev=2000)
        if solution.success and (best is None or solution.cost < best.cost):
            best = solution
    if best is None:
        raise MeasureError("transconductance fit failed from every start")
    gm, fx, fp, fq = np.exp(best.x)
    return Transconductance(gm, fx, fp, fq, float(np.max(np.abs(best.fun))))


def fit_admittance(frequency, admittance, nominal):
    """Conductance and capacitance of an admittance, over the band that sets the poles."""
    frequency = np.asarray(frequency, dtype=float)
    band = (frequency >= ADMITTANCE_BAND[0] * nominal) & (frequency <= ADMITTANCE_BAND[1] * nominal)
    if np.count_nonzero(band) < 3:
        raise MeasureError(f"fewer than 3 points between {ADMITTANCE_BAND[0]} and "
                           f"{ADMITTANCE_BAND[1]} times {nominal:.4g} Hz")
    omega = 2.0 * math.pi * frequency[band]
    values = np.asarray(admittance)[band]
    weights = 1.0 / np.abs(values)

    # Weighted least squares of G + j omega C
    design = np.concatenate([np.column_stack([weights, np.zeros_like(omega)]),
                             np.column_stack([np.zeros_like(omega), weights * omega])])
    target = np.concatenate([weights * values.real, weights * values.imag])
    (conductance, capacitance), *_ = np.linalg.lstsq(design, target, rcond=None)
    return float(conductance), float(capacitance)


def third_order(time, vin, iout, period):
    """Third-order coefficient a3 of i = gm (v - a3 v^3), from the last period of a sine."""
    time = np.asarray(time, dtype=float)
    chosen = (time >= time[-1] - period * (1.0 + 1e-3)) & (time < time[-1] - 1e-3 * period)
    points = np.count_nonzero(chosen)
    if points < 32:
        raise MeasureError(f"{points} samples in the last period, at least 32 expected")
    phase = 2.0 * math.pi * (time[chosen] - time[chosen][0]) / period

    def harmonic(signal, order):
        return 2.0 / points * np.sum(np.asarray(signal)[chosen] * np.exp(-1j * order * phase))

    amplitude = abs(harmonic(vin, 1))
    first, third = harmonic(iout, 1), harmonic(iout, 3)
    if amplitude <= 0.0 or abs(first) <= 0.0:
        raise MeasureError("no first harmonic")

    # sin^3 = (3 sin - sin 3t) / 4, so a3 > 0 puts the third harmonic against the first
    unit = first / abs(first)
    ratio = float((third / -(unit ** 3)).real / abs(first))
    return 4.0 * ratio / (amplitude ** 2 * (1.0 + 3.0 * ratio)), amplitude


# The block benches

@dataclass
class OtaFit:
    gm: dict          # coarse -> transconductance and poles at fine 8
    go: dict          # coarse -> output conductance of each side at fine 8
    co: dict          # coarse -> output capacitance of each side
    ci: dict          # coarse -> input capacitance of each side
    fine: dict = None  # fine -> transconductance and poles at code 10
    a3: dict = None    # fine -> third-order coefficient at code 10

    edges: dict = None  # (coarse, fine) -> transconductance and poles at fine 0 and 15
    edge_admittances: dict = None  # (coarse, fine) -> (go, co, ci) at fine 0 and 15

    def parameters(self, coarse, fine, vcm):
        """Model parameters at one code pair.

        At fine 8 they are the block bench's. Elsewhere gm and each pole are the code-10
        value at that fine code times its ratio to code 10, and the admittances are the
        code's own; each is measured at fine 0, 8 and 15 and interpolated in between.
        """
        names = ("gm", "fx", "fp", "fq")
        admittance = {"go": self.go[coarse], "co": self.co[coarse], "ci": self.ci[coarse]}
        if fine == FINE_NOMINAL:
            values = {name: getattr(self.gm[coarse], name) for name in names}
            values.update(admittance)
        elif self.fine is None or self.edges is None:
            raise MeasureError(f"fine code {fine} needs the fine bench")
        else:
            measured = {FINE_NOMINAL: self.gm[coarse]}
            admittances = {FINE_NOMINAL: admittance}
            for edge in FINE_EDGES:
                measured[edge] = self.edges[coarse, edge]
                admittances[edge] = dict(zip(("go", "co", "ci"), self.edge_admittances[coarse, edge]))
            codes = sorted(measured)
            values = {}
            for name in names:
                ratios = [getattr(measured[code], name) / getattr(self.fine[code], name) for code in codes]
                values[name] = getattr(self.fine[fine], name) * float(np.interp(fine, codes, ratios))
            for name in ("go", "co", "ci"):
                values[name] = float(np.interp(fine, codes, [admittances[code][name] for code in codes]))
        a3 = 0.0
        if self.a3:
            ends = sorted(self.a3)
            a3 = float(np.interp(fine, ends, [self.a3[end] for end in ends]))
        values.update({"a3": a3, "vcm": vcm})
        return values


def nominal_cutoff(coarse):
    """Centre of the benches' sweep window at a coarse code, as the decks place it."""
    return 11e6 / STEP_RATIO ** (COARSE_TOP - coarse)


SIDES = (("a", "ota"), ("b", "ota_input"))


def fit_point(folder, label, side, coarse):
    """Transconductance and (go, co, ci) of one OTA at one code pair, from its two sweeps."""
    path = folder / f"gm_{label}.dat"
    frequency, columns = _complex_table(path, "frequency", ("gma", "gmb", "yina", "yinb"))
    with _about(path):
        transconductance = fit_transconductance(frequency, columns[f"gm{side}"])
        _, ci = fit_admittance(frequency, columns[f"yin{side}"], nominal_cutoff(coarse))
    path = folder / f"yout_{label}.dat"
    frequency, columns = _complex_table(path, "frequency", ("youta", "youtb"))
    with _about(path):
        go, co = fit_admittance(frequency, columns[f"yout{side}"] - 1.0 / SENSE_OHM, nominal_cutoff(coarse))
    return transconductance, (go, co, ci)


def fit_block(folder):
    """Both OTAs' parameters at fine 8, from the block bench's files."""
    settings = read_settings(folder / "block.txt", ("vcm", "cm_error_a", "cm_error_b"))
    vcm = settings["vcm"]

    # The block bench must hold the outputs where the filter holds them
    for side in ("a", "b"):
        error = settings[f"cm_error_{side}"]
        if abs(error) > CM_LIMIT:
            raise MeasureError(f"block bench: output common mode of OTA {side} is {error * 1e3:.1f} mV "
                               f"from vcm at code 0, fine 8 (at most {CM_LIMIT * 1e3:.0f} mV)")
    fits = {}
    for side, name in SIDES:
        gm, go, co, ci = {}, {}, {}, {}
        for coarse in COARSE_CODES:
            gm[coarse], (go[coarse], co[coarse], ci[coarse]) = fit_point(folder, f"c{coarse}", side, coarse)
        fits[name] = OtaFit(gm, go, co, ci)

    # Sense load of a common-mode loop on each side of its node
    path = folder / "sense.dat"
    frequency, columns = _complex_table(path, "frequency", ("ysense",))
    with _about(path):
        _, sense = fit_admittance(frequency, columns["ysense"] - 1.0 / SENSE_OHM,
                                  nominal_cutoff(COARSE_TOP))
    return fits, vcm, sense


def fit_fine(folder, fits):
    """Transconductance at every fine code and the third-order coefficient, at code 10."""
    for side, name in SIDES:
        fine = {}
        for code in FINE_CODES:
            path = folder / f"gm_f{code}.dat"
            frequency, columns = _complex_table(path, "frequency", ("gma", "gmb"))
            with _about(path):
                fine[code] = fit_transconductance(frequency, columns[f"gm{side}"])
        a3 = {}
        for code in FINE_EDGES:
            path = folder / f"a3_f{code}.dat"
            _, table = read_wrdata(path, "time", columns=5)
            voltage, current = {"a": (1, 2), "b": (3, 4)}[side]
            with _about(path):
                a3[code], _ = third_order(table[:, 0], table[:, voltage], table[:, current], 1e-5)
        edges, admittances = {}, {}
        for coarse in COARSE_CODES:
            for code in FINE_EDGES:
                edges[coarse, code], admittances[coarse, code] = fit_point(
                    folder, f"c{coarse}_f{code}", side, coarse)
        fits[name].fine, fits[name].a3 = fine, a3
        fits[name].edges, fits[name].edge_admittances = edges, admittances


# The model filter

def model_fills(fits, vcm, sense, runs, extra=None):
    """Deck lines that set the model filter's parameters for each (coarse, fine) run."""
    rows = {name: [fits[name].parameters(coarse, fine, vcm) for coarse, fine in runs]
            for name in fits}
    lines = [f"set runs = ( {' '.join(str(index) for index in range(len(runs)))} )",
             f"compose code_v values {' '.join(str(coarse) for coarse, _ in runs)}",
             f"compose fine_v values {' '.join(str(fine) for _, fine in runs)}"]
    for name, values in rows.items():
        for parameter in MODEL_PARAMETERS:
            numbers = " ".join(f"{row[parameter]:.9g}" for row in values)
            lines.append(f"compose {name}_{parameter}_v values {numbers}")
    for name, values in (extra or {}).items():
        lines.append(f"compose {name}_v values {' '.join(f'{value:.9g}' for value in values)}")
    first = {name: values[0] for name, values in rows.items()}
    cards = [f".param csense = {sense:.6g} vcm = {vcm:.6g}"]
    for name in fits:
        settings = " ".join(f"{parameter}={first[name][parameter]:.9g}" for parameter in MODEL_PARAMETERS)
        cards.append(f".model {name} neefil_ota {settings}")
    return {"* FITTED PARAMETERS": "\n".join(lines), "* FITTED VALUES": "\n".join(cards)}


def cutoff_of(path):
    frequency, columns = _complex_table(path, "frequency", ("transfer",))
    with _about(path):
        return measure.cutoff(frequency, columns["transfer"])


# Commands

def compare(folder):
    """Fit the model and compare its filter with the transistors at every coarse code."""
    run_deck(folder, "block", BLOCK_DECK, "block bench done")
    fits, vcm, sense = fit_block(folder)
    run_deck(folder, "filter", FILTER_DECK, "filter sweeps done")
    runs = [(coarse, FINE_NOMINAL) for coarse in COARSE_CODES]
    fills = model_fills(fits, vcm, sense, runs)
    run_deck(folder, "model", MODEL_DECK, "model sweeps done", fills)

    transistor = [cutoff_of(folder / f"filter_c{coarse}.dat") for coarse in COARSE_CODES]
    model = [cutoff_of(folder / f"model_r{index}.dat") for index in range(len(runs))]
    errors = [abs(m / t - 1.0) * 100.0 for m, t in zip(model, transistor)]
    worst = int(np.argmax(errors))

    ota = fits["ota"]
    ratios = [ota.gm[coarse].gm / ota.gm[COARSE_TOP].gm for coarse in COARSE_CODES]
    ratio_error, ratio_worst = measure.step_error_pct(ratios, STEP_RATIO)
    fit_error = max(fit.error for entry in fits.values() for fit in entry.gm.values())

    figures = [("fc_err_pct", max(errors)), ("fc_err_code", worst),
               ("ratio_step_err_pct", ratio_error), ("ratio_step_worst", ratio_worst),
               ("gm_fit_err_pct", fit_error * 100.0)]
    figures += [(f"fc_c{coarse}_hz", transistor[coarse]) for coarse in COARSE_CODES]
    figures += [(f"model_fc_c{coarse}_hz", model[coarse]) for coarse in COARSE_CODES]
    figures += _parameter_figures(fits, sense)
    if fit_error > FIT_LIMIT:
        raise MeasureError(f"transconductance fit off by {fit_error * 100:.2f} % (at most "
                           f"{FIT_LIMIT * 100:.0f} %)")
    return figures


# Transient records of the model: HD3 against output swing at code 10, fine 0 and 15, at
# fc/4 over 4 periods after 4, and one output spectrum over 128 periods
HD3_SWING_MVPP = (25, 50, 100, 150, 200, 300)
HD3_FINE_CODES = (0, 15)
SPECTRUM_FINE, SPECTRUM_SWING_MVPP, SPECTRUM_PERIODS = 15, 100, 128


def sweep(folder):
    """Run the model over every code pair, and its transient records at code 10."""
    run_deck(folder, "block", BLOCK_DECK, "block bench done")
    fits, vcm, sense = fit_block(folder)
    run_deck(folder, "fine", FINE_DECK, "fine bench done")
    fit_fine(folder, fits)

    # Cutoff at every code pair
    runs = [(coarse, fine) for coarse in COARSE_CODES for fine in FINE_CODES]
    run_deck(folder, "model", MODEL_DECK, "model sweeps done", model_fills(fits, vcm, sense, runs))
    cutoffs = {run: cutoff_of(folder / f"model_r{index}.dat") for index, run in enumerate(runs)}
    lines = ["coarse,fine,fc_hz"] + [f"{coarse},{fine},{cutoffs[coarse, fine]:.6g}" for coarse, fine in runs]
    (folder / "code_cutoff.csv").write_text("\n".join(lines) + "\n")

    # HD3 against swing, then the long spectrum; the input peak on each side is a quarter
    # of the differential swing, for unity gain
    records = [(fine, swing, 8, 4) for fine in HD3_FINE_CODES for swing in HD3_SWING_MVPP]
    records.append((SPECTRUM_FINE, SPECTRUM_SWING_MVPP, SPECTRUM_PERIODS + 8, SPECTRUM_PERIODS))
    tones = [cutoffs[COARSE_TOP, fine] / 4.0 for fine, *_ in records]
    extra = {"tone": tones, "peak": [swing / 4000.0 for _, swing, *_ in records],
             "periods": [periods for *_, periods, _ in records],
             "analysed": [analysed for *_, analysed in records]}
    fills = model_fills(fits, vcm, sense, [(COARSE_TOP, fine) for fine, *_ in records], extra)
    run_deck(folder, "transient", TRANSIENT_DECK, "model transients done", fills)

    rows = ["fine,swing_in_mvpp,swing_out_mvpp,hd3_dbc"]
    hd3 = {}
    for index, (fine, swing, _, analysed) in enumerate(records[:-1]):
        path = folder / f"tran_r{index}.dat"
        _, table = read_wrdata(path, "time", columns=2)
        with _about(path):
            result = measure.harmonics(table[:, 0], table[:, 1], tones[index], analysed)
        hd3[fine, swing] = result
        rows.append(f"{fine},{swing},{2000.0 * result.amplitude:.4g},{result.hd3_dbc:.4g}")
    (folder / "hd3_model.csv").write_text("\n".join(rows) + "\n")

    index = len(records) - 1
    path = folder / f"tran_r{index}.dat"
    _, table = read_wrdata(path, "time", columns=2)
    with _about(path):
        spectrum, count, total = measure._coherent_spectrum(
            table[:, 0], table[:, 1], tones[index], SPECTRUM_PERIODS, 64)
    levels = 20.0 * np.log10(np.maximum(spectrum / spectrum[count], 1e-12))
    bins = np.arange(spectrum.size) * tones[index] / SPECTRUM_PERIODS
    lines = ["frequency_hz,level_dbc"] + [f"{f:.6g},{level:.4g}" for f, level in zip(bins, levels)]
    (folder / "spectrum_model.csv").write_text("\n".join(lines) + "\n")

    values = list(cutoffs.values())
    fit_error = max(fit.error for entry in fits.values()
                    for group in (entry.gm, entry.fine, entry.edges) for fit in group.values())
    figures = [("sweep_runs", len(runs)), ("sweep_fc_min_hz", min(values)),
               ("sweep_fc_max_hz", max(values)), ("gm_fit_err_pct", fit_error * 100.0)]
    figures += [(f"sweep_fc_c{coarse}_f{fine}_hz", cutoffs[coarse, fine])
                for coarse in COARSE_CODES for fine in (0, 8, 15)]
    figures += [(f"model_hd3_f{fine}_dbc", hd3[fine, 100].hd3_dbc) for fine in HD3_FINE_CODES]
    figures += _parameter_figures(fits, sense)
    figures += [(f"{name}_a3_f{fine}", fit.a3[fine]) for name, fit in fits.items() for fine in FINE_EDGES]
    if fit_error > FIT_LIMIT:
        raise MeasureError(f"transconductance fit off by {fit_error * 100:.2f} % (at most "
                           f"{FIT_LIMIT * 100:.0f} %)")
    return figures


def _parameter_figures(fits, sense):
    figures = []
    for name, fit in fits.items():
        for coarse in (0, 5, 10):
            entry = fit.gm[coarse]
            figures += [(f"{name}_gm_c{coarse}_us", entry.gm * 1e6),
                        (f"{name}_fp_c{coarse}_mhz", entry.fp / 1e6),
                        (f"{name}_go_c{coarse}_us", fit.go[coarse] * 1e6),
                        (f"{name}_co_c{coarse}_ff", fit.co[coarse] * 1e15)]
        figures.append((f"{name}_ci_ff", fit.ci[COARSE_TOP] * 1e15))
    figures.append(("sense_ff", sense * 1e15))
    return figures


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.7g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m neefil.model_bench",
                                     description="Fit the OTA model and compare it with the transistors.")
    parser.add_argument("command", choices=("compare", "sweep"))
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/model/run")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        _spiceinit(folder)
        figures = {"compare": compare, "sweep": sweep}[arguments.command](folder)
    except (SimulationError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
