"""Writes the lock transient plot from a lock run's phase_error.csv."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("csv", help="phase_error.csv written by benches/lock.py")
    parser.add_argument("png")
    parser.add_argument("--title", default="Closed loop on transistors, tt, 600 MHz")
    options = parser.parse_args()

    with open(options.csv) as handle:
        rows = list(csv.DictReader(handle))
    time_us = [float(row["edge_s"]) * 1e6 for row in rows]
    error = [float(row["phase_error_deg"]) for row in rows]
    vctrl = [float(row["vctrl_v"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(time_us, error, ".-", markersize=2, linewidth=0.8)
    top.set_ylabel("phase error (deg)")
    top.grid(alpha=0.3)
    bottom.plot(time_us, vctrl, linewidth=0.8, color="tab:red")
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(options.title, fontsize=10)
    figure.tight_layout()
    figure.savefig(options.png)


if __name__ == "__main__":
    main()
