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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN)
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    arguments = parser.parse_args()
    folder, out = arguments.run, arguments.out
    out.mkdir(parents=True, exist_ok=True)

    # Draw every coarse band at the fine edges
    print(f"reading {folder}")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    low, high = post.FINE_EDGES
    top = post.COARSE_CODES[-1]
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
    axes.set_title(f"Coarse codes {post.COARSE_CODES[0]} to {top}, fine {low} (dashed) and {high}")
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "response.png")
    print(f"wrote {out / 'response.png'}")

    # Draw the cutoff against the fine code in the top band
    for fine in post.FINE_CODES:
        if (top, fine) not in cutoffs:
            freq, values = post._ac_response(folder / f"ac_c{top}_f{fine}.dat")
            cutoffs[top, fine] = measure.cutoff(freq, values)
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    axes.plot(post.FINE_CODES, [cutoffs[top, fine] / 1e6 for fine in post.FINE_CODES],
              "o-", markersize=3)
    axes.set_xlabel("fine code")
    axes.set_ylabel("cutoff (MHz)")
    axes.set_title(f"Top band, coarse code {top}")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "fine_top.png")
    print(f"wrote {out / 'fine_top.png'}")

    # Print the code-to-cutoff table as reStructuredText rows
    print(f"coarse, fine {low} (kHz), fine {high} (kHz)")
    for coarse in post.COARSE_CODES:
        print(f"{coarse}, {cutoffs[coarse, low] / 1e3:.1f}, {cutoffs[coarse, high] / 1e3:.1f}")


if __name__ == "__main__":
    main()
