"""Plots the ring's tuning curves from the vco bench's tuning.csv."""

import argparse
import csv
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="tuning.csv written by benches/vco.py")
    parser.add_argument("--out", default="doc/plots/tuning_tt.png")
    parser.add_argument("--title", default="vco_ring tuning, tt, schematic")
    options = parser.parse_args()

    curves = defaultdict(list)
    with open(options.csv, newline="") as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["f_mhz"])))
    if not curves:
        raise SystemExit(f"{options.csv} holds no rows")

    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=100)
    colours = plt.cm.viridis
    last = max(curves)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker=".", markersize=3,
                  linewidth=0.8, color=colours(band / max(last, 1)))

    # Window and targets
    axes.axvspan(0.30, 0.80, color="0.92", zorder=0)
    for level in (450, 525, 600):
        axes.axhline(level, color="0.5", linewidth=0.6, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(options.title, fontsize=9)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, last))
    figure.colorbar(scale, ax=axes, label="band")
    figure.tight_layout()
    figure.savefig(options.out)


if __name__ == "__main__":
    main()
