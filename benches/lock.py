"""Closed loop on transistors at one corner; run by signoff as the lock bench, or by hand."""

import argparse
import concurrent.futures
import fcntl
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import blocks, loop, loopmodel, measure, spice  # noqa: E402

TARGET = 600e6
RATIO = 8
SLOTS = "BAUQUAD_NGSPICE_SLOTS"  # folder:count, shared by benches run side by side by hand
SLOT_TRIES = 14400


class SlotBench(spice.Bench):
    """A bench whose ngspice runs wait for one of a few slots shared with other processes."""

    slots = None

    def run(self, *args, **kwargs):
        if self.slots is None:
            return super().run(*args, **kwargs)
        folder, count = self.slots
        for _ in range(SLOT_TRIES):
            for index in range(count):
                handle = open(folder / f"slot{index}", "w")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                except BlockingIOError:
                    handle.close()
                    continue
                try:
                    return super().run(*args, **kwargs)
                finally:
                    handle.close()
            time.sleep(0.5)
        raise spice.SimulationError(f"no free ngspice slot in {folder} after {SLOT_TRIES} tries")


def slot_bench(bench, workdir=None):
    limited = SlotBench(bench.header, bench.netlist, workdir or bench.workdir, bench.corner,
                        bench.vdd, bench.vdda, bench.temp)
    setting = os.environ.get(SLOTS)
    if setting:
        folder, count = setting.rsplit(":", 1)
        Path(folder).mkdir(parents=True, exist_ok=True)
        limited.slots = (Path(folder), int(count))
    return limited


def block_parameters(bench):
    """The transconductor and the filter, from the model bench's own decks."""
    sscp = blocks.transconductor(bench)
    lpf, _ = blocks.loop_filter(bench)
    return sscp, lpf


def model_parameters(bench, sampler, sscp, lpf):
    """What the model's step response takes, from the block runs at the lock bench's own point."""
    return {"corner": bench.corner, "kpd_v_per_rad": sampler["kpd"], "gm_s": sscp["gm_s"],
            "sscp_linear_v": sscp["linear_v"], "filter": lpf, "loop_delay_s": 0.5 / loopmodel.REF_HZ}


def cpu_seconds():
    return sum(usage.ru_utime + usage.ru_stime
               for usage in map(resource.getrusage, (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/lock")
    parser.add_argument("--behavioural", default="", help="blocks on their bench models, comma separated")
    parser.add_argument("--settle", type=float, default=loop.SETTLE,
                        help="by hand, closed-loop time before the reference step (s)")
    parser.add_argument("--after", type=float, default=loop.AFTER,
                        help="by hand, closed-loop time after the reference step (s)")
    options = parser.parse_args()
    if not options.corner and (options.settle != loop.SETTLE or options.after != loop.AFTER):
        parser.error("--settle and --after need --corner")

    if options.corner:
        bench = spice.Bench.hand(options.corner, Path(options.workdir) / options.corner)
    else:
        bench = spice.Bench.from_env()
    bench = slot_bench(bench)
    behavioural = [name for name in options.behavioural.split(",") if name]
    log = lambda text: print(f"# {text}", flush=True)
    started = time.time()

    # BLOCK RUNS FOR THE MODEL, BESIDE THE TRANSISTOR RUNS
    # Only what the model's step response takes, at this bench's own 600 MHz point. The ring grid,
    # the other ratios, the ripple and the noise are the model bench's.
    blocks_bench = slot_bench(bench, bench.workdir / "model")
    pool = concurrent.futures.ThreadPoolExecutor(2)
    block_job = pool.submit(block_parameters, blocks_bench)

    # OPERATING POINT AND BAND
    state = loop.settle(bench, 16, 0.55, RATIO, behavioural, log=log)
    point = loop.search_band(bench, TARGET, RATIO, state, behavioural, log=log)
    state = loop.settle(bench, point["band"], point["vctrl"], RATIO, behavioural, log=log)
    sampler, framed = loop.parallel(
        lambda: blocks.sampler_sweep(blocks_bench, point["band"], point["vctrl"], state["vreg"], RATIO,
                                     lambda text: log(f"model: {text}")),
        lambda: loop.frame(bench, "trim", point, RATIO, state, point["vctrl"], behavioural))

    # TRIM AND REFERENCE PLACEMENT, SEEDED BY THE SAMPLER SWEEP'S LOCK POINT
    placement = loop.place_reference(bench, point, RATIO, state, TARGET, framed, sampler["lock_deg"],
                                     behavioural, log=log)

    # CLOSED LOOP, AND THE HELPER ALONE EACH WAY WITH ITS DEAD ZONE OFF
    main_run = loop.closed_loop_run(point, placement, RATIO, state, settle=options.settle,
                                    after=options.after)
    leads = loop.helper_run(point, placement, RATIO, state, -3e-9)
    lags = loop.helper_run(point, placement, RATIO, state, 3e-9)
    closed = {}

    def closed_loop():
        begun = time.time()
        waves = loop.simulate(bench, "closed_loop", main_run, behavioural)
        closed["seconds"] = time.time() - begun
        return waves

    waves, lead_waves, lag_waves = loop.parallel(
        closed_loop,
        lambda: loop.simulate(bench, "helper_ref_leads", leads, behavioural),
        lambda: loop.simulate(bench, "helper_ref_lags", lags, behavioural))
    lead_mv = 1e3 * loop.helper_pull(lead_waves, leads)
    lag_mv = 1e3 * loop.helper_pull(lag_waves, lags)
    helper_right = lead_mv < 0 < lag_mv

    result = loop.figures(bench, waves, TARGET, main_run, placement["lock_deg"])
    with open(bench.workdir / "phase_error.csv", "w") as handle:
        handle.write("edge_s,phase_error_deg,held_v,vctrl_v\n")
        for edge, error in zip(result["edges"], result["error"]):
            held = loop.held_difference(waves, edge + 3e-9)
            vctrl = np.interp(edge, waves["time"], waves["v(vctrl)"])
            handle.write(f"{edge:.12e},{error:.4f},{held:.5f},{vctrl:.5f}\n")

    # Transistor side of the model comparison
    after = result["edges"][result["before_step"]:]
    with open(bench.workdir / "step_response.csv", "w") as handle:
        handle.write("edge,time_after_step_s,phase_error_deg\n")
        for index, (edge, error) in enumerate(zip(after, result["response"])):
            handle.write(f"{index},{edge - main_run.step_at:.12e},{error:.4f}\n")

    decision = result["decision"]
    locked = decision["locked"] and helper_right and not result["fired"]
    settled = measure.circular_mean_deg(result["error"][-16:])
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"kvco_mhz_per_v = {point['kvco'] / 1e6:.1f}")
    print(f"vctrl_start_v = {placement['vctrl']:.4f}")
    print(f"placement_skew_ps = {placement['skew'] * 1e12:.0f}")
    print(f"lock_point_deg = {placement['lock_deg']:.2f}")
    print(f"lock_point_sampler_deg = {placement['seed_deg']:.2f}")
    print(f"pump_balance_mv = {placement['balance']['balance'] * 1e3:.1f}")
    print(f"vctrl_shift_mv = {placement['shift'] * 1e3:.3f}")
    print(f"phase_start_deg = {float(measure.wrap_deg(result['error'][0] - settled)):.2f}")
    print(f"cycle_slips = {loop.cycle_slips(result['error'])}")
    print(f"step_residual_deg = {decision['step_residual_deg']:.3f}")
    print(f"move_deg = {decision['move_deg']:.3f}")
    print(f"lock_offset_deg = {decision['offset_deg']:.2f}")
    print(f"freq_error_ppm = {decision['freq_error'] * 1e6:.1f}")
    print(f"helper_lead_mv = {lead_mv:.2f}")
    print(f"helper_lag_mv = {lag_mv:.2f}")
    print(f"fired = {int(result['fired'])}")
    for name, duty in result["duty"].items():
        print(f"# {name}")
        print(f"out_duty_pct = {duty:.2f}")
    print(f"closed_loop_s = {closed['seconds']:.0f}")
    print(f"power_mw = {result['power']:.3f}")
    if result["spur"] is not None:
        print(f"ref_spur_dbc = {result['spur']:.2f}")
    print(f"locked = {int(locked)}", flush=True)

    # MODEL AGAINST TRANSISTORS ON THE STEP
    # A model that can't be measured leaves model_error_pct unprinted, so model_agreement fails on its
    # own row while the transistor figures above still stand.
    try:
        sscp, lpf = block_job.result()
        params = model_parameters(bench, sampler, sscp, lpf)
        response = np.asarray(result["response"])
        predicted = loopmodel.step_response(params, RATIO, point["kvco"], response.size, main_run.step)
        step_deg = 360.0 * main_run.step * TARGET
        with open(bench.workdir / "step_response_model.csv", "w") as handle:
            handle.write("edge,transistor_deg,model_deg\n")
            for index, (seen, expected) in enumerate(zip(response, predicted)):
                handle.write(f"{index},{seen:.4f},{expected:.4f}\n")
        print(f"model_kpd_v_per_rad = {params['kpd_v_per_rad']:.4f}")
        print(f"model_gm_us = {params['gm_s'] * 1e6:.3f}")
        print(f"model_error_pct = {measure.model_error_pct(response, predicted, step_deg):.1f}")
    except Exception as error:  # noqa: BLE001
        print(f"# model comparison failed: {type(error).__name__}: {error}", file=sys.stderr)
    print(f"bench_s = {time.time() - started:.0f}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, blocks.BlockError) as error:
        print(f"# lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
