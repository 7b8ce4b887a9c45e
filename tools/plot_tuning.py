#!/usr/bin/env python3
"""Draw the VCO tuning curves from the bench's tuning.csv into a PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="tuning.csv from the vco bench run folder")
    parser.add_argument("png", help="output image")
    parser.add_argument("--title", default="VCO tuning curves (schematic)")
    args = parser.parse_args()

    curves = tuning.read(args.csv)
    figure, axes = plt.subplots(figsize=(5, 4), dpi=90)
    for band, (vtune, freq) in enumerate(curves):
        axes.plot(vtune, freq, marker=".", linewidth=1, color=plt.cm.viridis(band / max(1, len(curves) - 1)))
        axes.annotate(str(band), (vtune[-1], freq[-1]), fontsize=6, xytext=(2, 0), textcoords="offset points")

    axes.axhspan(11.90, 12.50, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
