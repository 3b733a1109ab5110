"""Lock verdict of one closed-loop run folder, for decks run by hand."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import loop, measure, spice  # noqa: E402

TARGET = 600e6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("rundir", help="folder holding the closed loop's deck.sp and waves.txt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--settle", type=float, default=loop.SETTLE, help="time from the first edge to the step")
    parser.add_argument("--lock-point", type=float, required=True,
                        help="lock_point_deg that the lock bench printed for this deck")
    options = parser.parse_args()

    rundir = Path(options.rundir)
    deck = (rundir / "deck.sp").read_text()
    match = re.search(r"^tran \S+ (\S+)", deck, flags=re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"{rundir}/deck.sp has no tran line")
    bench = spice.Bench.hand(options.corner, rundir / "bench")
    waves = spice.read_waves(rundir / "waves.txt", loop.SIGNALS, float(match.group(1)))

    # The step lands on the edge one settle time after the first, and the run's step_at is 1 ns before it.
    first = measure.crossings(waves["time"], waves["v(ref_in)"], bench.vdd / 2)[0]
    run = loop.Run(band=0, vctrl=0.0, step_at=first + options.settle - 1e-9)
    result = loop.figures(bench, waves, TARGET, run, options.lock_point)
    decision = result["decision"]
    print(f"cycle_slips = {loop.cycle_slips(result['error'])}")
    print(f"step_residual_deg = {decision['step_residual_deg']:.3f}")
    print(f"move_deg = {decision['move_deg']:.3f}")
    print(f"lock_offset_deg = {decision['offset_deg']:.2f}")
    print(f"freq_error_ppm = {decision['freq_error'] * 1e6:.1f}")
    print(f"fired = {int(result['fired'])}")
    print(f"vctrl_end_v = {np.mean(waves['v(vctrl)'][-100:]):.4f}")
    print(f"locked = {int(decision['locked'] and not result['fired'])}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"# lock verdict failed: {error}", file=sys.stderr)
        sys.exit(1)
