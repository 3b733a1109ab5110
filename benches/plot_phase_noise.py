import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from bauquad import jitter  # noqa: E402

OFFSET_HZ = (10e3, 100e6)
GENERATOR = "benches/plot_phase_noise.py (generated)"


def draw(data, png, run):
    """data is a budget from jitter.read_json; run names where it came from, for the title."""
    total = jitter.phase_noise_dbc(data["total_psd"])
    curves = [(part, jitter.phase_noise_dbc(part["psd"])) for part in data["sources"]]
    free = data.get("free_running_psd")
    free = None if free is None else jitter.phase_noise_dbc(free)
    offset = data["freq_hz"]
    total_ps = data["total_s"] * 1e12

    # CURVES
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for part, level in curves:
        axes.semilogx(offset, level, linewidth=0.9,
                      label=f"{part['name']} ({part['rms_s'] * 1e12:.2f} ps)")
    axes.semilogx(offset, total, color="black", linewidth=1.6, label=f"total ({total_ps:.3f} ps rms)")
    if free is not None:
        axes.semilogx(offset, free, color="gray", linestyle="--", linewidth=1.2,
                      label="free-running ring")

    # BAND AND LABELS
    low, high = data["band_hz"]
    axes.axvspan(low, high, color="tab:blue", alpha=0.05, linewidth=0)
    axes.set_xlim(*OFFSET_HZ)
    lowest = min(level.min() for _, level in curves)
    axes.set_ylim(bottom=max(lowest, total.min() - 60) - 5)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    source = textwrap.fill(f"Noise budget of {run}, total {total_ps:.3f} ps rms", 110)
    axes.set_title(f"Output phase noise at {data['ring_hz'] / 1e6:.0f} MHz, {data['corner']} corner, "
                   f"estimate from simulated sensitivities\n{source}", fontsize=9)
    axes.grid(which="both", alpha=0.25)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(png, format="png", metadata={"Software": GENERATOR, "Source": run,
                                                "Description": f"total {total_ps:.3f} ps rms"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Output phase noise of the jitter budget")
    parser.add_argument("input", help="budget file written by bauquad.jitter.write_json")
    parser.add_argument("png")
    parser.add_argument("--run", help="name of the run that wrote the budget, for the title")
    options = parser.parse_args()

    try:
        data = jitter.read_json(options.input)
        Path(options.png).parent.mkdir(parents=True, exist_ok=True)
        draw(data, options.png, options.run or f"the model bench run that wrote {options.input}")
    except jitter.JitterError as error:
        sys.exit(f"plot_phase_noise: {error}")


if __name__ == "__main__":
    main()
