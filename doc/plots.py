#!/usr/bin/env python3
# Datasheet plots
#
# Draws the datasheet's response and tuning plots from the files that an ``ac`` run
# wrote, and prints the code-to-cutoff table. Run it from the project's root after
# ``make sim BENCH=ac CORNER=tt``, or give the run folder.

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from neefil import measure, post  # noqa: E402

DEFAULT_RUN = Path("build/signoff/neefil.sim.ac/spec/ac/tt")


def response(folder, coarse, fine):
    freq, values = post._ac_response(folder / f"ac_c{coarse}_f{fine}.dat")
    return freq, values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN)
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    arguments = parser.parse_args()
    folder, out = arguments.run, arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Draw every coarse band at fine 0 and 15
    print(f"reading {folder}")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    cutoffs = {}
    for coarse in range(11):
        for fine, style in ((0, "--"), (15, "-")):
            freq, values = response(folder, coarse, fine)
            cutoffs[coarse, fine] = measure.cutoff(freq, values)
            axes.semilogx(freq, 20 * np.log10(np.abs(values)), style, linewidth=0.9,
                          color=plt.cm.viridis(coarse / 10))
    axes.set_xlim(3e3, 1e8)
    axes.set_ylim(-40, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Coarse codes 0 to 10, fine 0 (dashed) and 15")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png")
    print(f"wrote {out / 'response.png'}")

    # Draw the cutoff against the fine code in the top band
    top = []
    for fine in range(16):
        freq, values = response(folder, 10, fine)
        top.append(measure.cutoff(freq, values))
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axes.plot(range(16), np.array(top) / 1e6, "o-", markersize=3)
    axes.set_xlabel("fine code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title("Top band, coarse code 10")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "fine_top.png")
    print(f"wrote {out / 'fine_top.png'}")

    # Print the code-to-cutoff table as reStructuredText rows
    print("coarse, fine 0 (kHz), fine 15 (kHz)")
    for coarse in range(11):
        print(f"{coarse}, {cutoffs[coarse, 0] / 1e3:.1f}, {cutoffs[coarse, 15] / 1e3:.1f}")


if __name__ == "__main__":
    main()
