#!/usr/bin/env python3
# Datasheet plots and tables

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from neefil import measure, post  # noqa: E402

CORNERS = tuple(corner["name"] for corner in
                tomllib.load(open("signoff/neefil.limits.toml", "rb"))["corner"])
FIGURE = re.compile(r"^([A-Za-z0-9_]+) = (\S+)$")


def figures_of(path):
    """Figures a bench printed, as name = value lines of its log."""
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    if not values:
        raise SystemExit(f"{path}: no figures")
    return values


def write(path, lines):
    """Put a table into the datasheet between its two marker comments."""
    datasheet, name = path.parent.parent / "datasheet.rst", path.stem
    begin = f".. generated table {name}, written by doc/plots.py\n"
    end = f".. end of table {name}\n"
    text = datasheet.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit(f"{datasheet}: no single place for table {name}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    datasheet.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
    print(f"wrote table {name} into {datasheet}")


def table(header, rows):
    """A reStructuredText list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def frequency_text(hertz):
    if hertz >= 1e6:
        return f"{hertz / 1e6:.3g} MHz"
    return f"{hertz / 1e3:.3g} kHz"


# Plots from the transistor runs

def plot_response(run, out):
    folder = run / "ac" / "tt"
    print(f"reading {folder}")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    low, high = post.FINE_EDGES
    cutoffs = {}
    for coarse in post.COARSE_CODES:
        for fine, style in ((low, "--"), (high, "-")):
            freq, values = post._ac_response(folder / f"ac_c{coarse}_f{fine}.dat")
            cutoffs[coarse, fine] = measure.cutoff(freq, values)
            axes.semilogx(freq, 20 * np.log10(np.abs(values)), style, linewidth=0.9,
                          color=plt.cm.viridis(coarse / 10))
    axes.set_xlim(3e3, 1e8)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title(f"Coarse codes 0 to 10, fine {low} (dashed) and {high}, tt, extracted array")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png")
    print(f"wrote {out / 'response.png'}")

    # Cutoff against the fine code in the top band
    top = post.COARSE_CODES[-1]
    for fine in post.FINE_CODES:
        if (top, fine) not in cutoffs:
            freq, values = post._ac_response(folder / f"ac_c{top}_f{fine}.dat")
            cutoffs[top, fine] = measure.cutoff(freq, values)
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axes.plot(post.FINE_CODES, [cutoffs[top, fine] / 1e6 for fine in post.FINE_CODES], "o-", markersize=3)
    axes.set_xlabel("fine code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title(f"Top band, coarse code {top}, tt, extracted array")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "fine_top.png")
    print(f"wrote {out / 'fine_top.png'}")


def plot_noise(run, out):
    path = run / "noise" / "tt" / "noise.dat"
    print(f"reading {path}")
    _, data = post.read_wrdata(path, "frequency", columns=2)
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axes.loglog(data[:, 0], data[:, 1] * 1e9, linewidth=0.9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Differential output noise, code 10, fine 15, tt, extracted array")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "noise.png")
    print(f"wrote {out / 'noise.png'}")


def plot_hd3(run, sweep, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=90)

    # Model curves against swing, from a sweep when one is given
    if sweep is not None:
        path = sweep / "tt" / "spec" / "sweep" / "tt" / "hd3_model.csv"
        print(f"reading {path}")
        rows = list(csv.DictReader(path.open()))
        for fine, style in (("0", "--"), ("15", "-")):
            chosen = [row for row in rows if row["fine"] == fine]
            axes.plot([float(row["swing_out_mvpp"]) for row in chosen],
                      [float(row["hd3_dbc"]) for row in chosen], style, marker=".",
                      label=f"model, fine {fine}, tt")

    # Transistor points at 100 mVpp
    for fine, marker in (("0", "v"), ("15", "^")):
        for corner in CORNERS:
            log = run / "hd3" / f"{corner}_fine_{fine}" / "post.log"
            values = figures_of(log)
            axes.plot(values["vout_pp_mv"], values["hd3_dbc"], marker, color="black", markersize=4)
    axes.plot([], [], "v", color="black", label="transistors, fine 0, every corner")
    axes.plot([], [], "^", color="black", label="transistors, fine 15, every corner")
    axes.axhline(-40, color="red", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xlabel("differential output swing (mVpp)")
    axes.set_ylabel("HD3 at fc/4 (dBc)")
    axes.set_title("HD3 at code 10, extracted array" if sweep is None else "HD3 at code 10")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "hd3.png")
    print(f"wrote {out / 'hd3.png'}")


def plot_spectrum(sweep, out):
    path = sweep / "tt" / "spec" / "sweep" / "tt" / "spectrum_model.csv"
    print(f"reading {path}")
    rows = list(csv.DictReader(path.open()))
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    level = np.array([float(row["level_dbc"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axes.plot(frequency[1:] / 1e6, level[1:], linewidth=0.7)
    axes.set_xlim(0, 6 * frequency[np.argmax(level[1:]) + 1] / 1e6)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBc)")
    axes.set_title("Output spectrum, 100 mVpp at fc/4, code 10, fine 15, model, tt")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "spectrum_model.png")
    print(f"wrote {out / 'spectrum_model.png'}")


# Tables

def code_cutoff_table(run, tables):
    ac = {corner: figures_of(run / "ac" / corner / "post.log") for corner in CORNERS}
    compare = figures_of(run / "model" / "tt" / "command.log")

    # Fine 0 and 15 at every corner, fine 8 at tt
    rows = []
    for coarse in post.COARSE_CODES:
        cells = [str(coarse)]
        for fine in (0, 8, 15):
            if fine == 8:
                cells.append(frequency_text(compare[f"fc_c{coarse}_hz"]))
                continue
            values = [ac[corner][f"fc_c{coarse}_f{fine}_hz"] for corner in CORNERS]
            cells.append(f"{frequency_text(ac['tt'][f'fc_c{coarse}_f{fine}_hz'])} "
                         f"({frequency_text(min(values))} to {frequency_text(max(values))})")
        rows.append(cells)
    write(tables / "code_cutoff.rst", table(["coarse", "fine 0", "fine 8", "fine 15"], rows))

    # Model against transistors at fine 8, tt
    rows = []
    for coarse in post.COARSE_CODES:
        transistor, model = compare[f"fc_c{coarse}_hz"], compare[f"model_fc_c{coarse}_hz"]
        rows.append([str(coarse), frequency_text(transistor), frequency_text(model),
                     f"{(model / transistor - 1) * 100:+.2f} %"])
    write(tables / "model.rst", table(["coarse", "transistors", "model", "difference"], rows))


def hd3_table(run, tables):
    rows = []
    for corner in CORNERS:
        cells = [corner]
        for fine in (0, 15):
            values = figures_of(run / "hd3" / f"{corner}_fine_{fine}" / "post.log")
            cells.append(f"{values['hd3_dbc']:.1f} dBc at {values['vout_pp_mv']:.0f} mVpp")
        rows.append(cells)
    lines = table(["corner", "fine 0", "fine 15"], rows)
    write(tables / "hd3.rst", lines)


def model_parameter_table(run, tables):
    values = figures_of(run / "model" / "tt" / "command.log")
    rows = []
    for coarse in (0, 5, 10):
        rows.append([str(coarse)] + [f"{values[f'ota_{name}_c{coarse}_{unit}']:.4g}"
                                     for name, unit in (("gm", "us"), ("fp", "mhz"), ("go", "us"), ("co", "ff"))])
    lines = table(["coarse", "gm (uS)", "fp (MHz)", "go (uS)", "co (fF)"], rows)
    lines += [f"Input capacitance of each side: {values['ota_ci_ff']:.0f} fF. Sense load of each "
              f"common-mode loop on each side of its node: {values['sense_ff']:.1f} fF. The input OTA's gm "
              f"is {values['ota_input_gm_c10_us'] / values['ota_gm_c10_us']:.3f} times the others' at code 10.", ""]
    write(tables / "model_parameters.rst", lines)


def limits():
    """Every row of the specification and of the project, by name."""
    rows = {}
    for config in (Path("signoff/neefil.limits.toml"), Path("signoff/neefil.toml")):
        for row in tomllib.load(config.open("rb")).get("spec", []):
            rows[row["name"]] = row
    return rows


def worst_values(run):
    """Each row's entry nearest its limit, with that margin, from a run's values.csv."""
    specs = limits()
    values = {}
    for row in csv.DictReader((run / "values.csv").open()):
        values.setdefault(row["row"], []).append(row)
    worst = {}
    for name, entries in values.items():
        spec = specs.get(name)
        if spec is None:
            continue

        def margin(entry):
            value = float(entry["value"])
            gaps = [value - spec["min"]] if "min" in spec else []
            gaps += [spec["max"] - value] if "max" in spec else []
            return min(gaps) if gaps else math.inf
        entry = min(entries, key=margin)
        worst[name] = (float(entry["value"]), entry["unit"], entry["where"], margin(entry))
    return worst


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f">= {spec['min']:g}"
    else:
        text = f"<= {spec['max']:g}"
    return f"{text} {unit}".strip()


def pending_rows():
    return {line.split()[0].split(":")[-1] for line in Path("signoff/pending").read_text().splitlines()
            if line.startswith("neefil:spec:")}


def results_table(run, tables):
    specs, pending = limits(), pending_rows()
    rows = []
    for name, (value, unit, where, _) in worst_values(run).items():
        spec = specs[name]
        status = "stretch, unmet" if spec.get("stretch") else ("unmet, pending" if name in pending else "met")
        rows.append([f"``{name}``", limit_text(spec), f"{value:.4g} {unit}".strip(), where, status])
    lines = table(["row", "limit", "worst", "where", "status"], rows)
    write(tables / "results.rst", lines)


def readme_table(run, schematic):
    """The README's results, extracted array against the schematic, with margins."""
    specs = limits()
    extracted, drawn = worst_values(run), worst_values(schematic) if schematic else {}
    lines = ["| Row | Worst, schematic | Worst, extracted array | Limit | Margin, in the limit's unit |",
             "| --- | --- | --- | --- | --- |"]
    for name, (value, unit, where, margin) in extracted.items():
        spec = specs[name]
        if name in drawn:
            other = f"{drawn[name][0]:.4g} ({drawn[name][2]})"
        else:
            if spec["figure"].split(".")[0] in ("logic", "flow"):
                other = "logic, no schematic"
            else:
                other = "not run (mismatch)" if spec.get("samples") else "not run"
        lines.append(f"| `{name}` | {other} | {value:.4g} ({where}) | {limit_text(spec)} | {margin:+.3g} |")
    readme = Path("README.md")
    begin, end = "<!-- results table, written by doc/plots.py -->", "<!-- end of results table -->"
    text = readme.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        raise SystemExit("README.md: no single place for the results table")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    readme.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
    print("wrote the results table into README.md")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots and write its tables.")
    parser.add_argument("--run", type=Path, default=Path("build/signoff/neefil/spec"),
                        help="spec folder of a whole sign-off run")
    parser.add_argument("--sweep", type=Path, default=None,
                        help="folder of make sweep on the same sources, for the model's HD3 curves and spectrum")
    parser.add_argument("--schematic", type=Path, default=None,
                        help="spec folder of a schematic run of the same benches, for the README")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    figures, tables = arguments.out / "figures", arguments.out / "tables"
    figures.mkdir(parents=True, exist_ok=True)

    plot_response(arguments.run, figures)
    plot_noise(arguments.run, figures)
    plot_hd3(arguments.run, arguments.sweep, figures)
    if arguments.sweep is not None:
        plot_spectrum(arguments.sweep, figures)
    code_cutoff_table(arguments.run, tables)
    hd3_table(arguments.run, tables)
    model_parameter_table(arguments.run, tables)
    results_table(arguments.run, tables)
    readme_table(arguments.run, arguments.schematic)


if __name__ == "__main__":
    main()
