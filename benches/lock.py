"""Closed loop on transistors at one corner; run by signoff as the lock bench, or by hand."""

import argparse
import concurrent.futures
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from bauquad import loop, loopmodel, measure, spice  # noqa: E402
import model as model_bench  # noqa: E402

TARGET = 600e6
RATIO = 8
WARM = 400e-9  # whole deck at the trimmed vctrl before the sweep and the closed loop


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/lock")
    parser.add_argument("--behavioural", default="", help="blocks on their bench models, comma separated")
    options = parser.parse_args()

    if options.corner:
        bench = spice.Bench.hand(options.corner, Path(options.workdir) / options.corner)
    else:
        bench = spice.Bench.from_env()
    behavioural = [name for name in options.behavioural.split(",") if name]
    log = lambda text: print(f"# {text}", flush=True)
    started = time.time()

    # MODEL MEASUREMENTS, ON A THREAD OF THEIR OWN BESIDE THE TRANSISTOR RUNS
    model_runner = spice.Bench(bench.header, bench.netlist, bench.workdir / "model", bench.corner,
                               bench.vdd, bench.vdda, bench.temp)
    pool = concurrent.futures.ThreadPoolExecutor(1)
    model_job = pool.submit(model_bench.measure_blocks, model_runner, lambda text: log(f"model: {text}"))

    # OPERATING POINT AND REFERENCE PLACEMENT
    state = loop.settle(bench, 16, 0.55, RATIO, behavioural, log=log)
    point = loop.search_band(bench, TARGET, RATIO, state, behavioural, log=log)
    state = loop.settle(bench, point["band"], point["vctrl"], RATIO, behavioural, log=log)
    vctrl = loop.trim(bench, point, RATIO, state, TARGET, point["vctrl"], behavioural, log=log)
    state = loop.warm(bench, point, vctrl, RATIO, state, WARM, behavioural, log=log)
    vctrl = loop.trim(bench, point, RATIO, state, TARGET, vctrl, behavioural, log=log,
                      name="trim_warm")
    placement = loop.place_reference(bench, point, RATIO, state, TARGET, vctrl, behavioural, log=log)

    # CLOSED LOOP, AND THE HELPER ALONE EACH WAY WITH ITS DEAD ZONE OFF
    main_run = loop.closed_loop_run(point, placement, RATIO, state)
    leads = loop.helper_run(point, placement, RATIO, state, -3e-9)
    lags = loop.helper_run(point, placement, RATIO, state, 3e-9)
    closed_started = time.time()
    waves, lead_waves, lag_waves = loop.parallel(
        lambda: loop.simulate(bench, "closed_loop", main_run, behavioural),
        lambda: loop.simulate(bench, "helper_ref_leads", leads, behavioural),
        lambda: loop.simulate(bench, "helper_ref_lags", lags, behavioural))
    seconds = time.time() - closed_started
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
    print(f"lock_point_fit_deg = {placement['fitted_deg']:.2f}")
    fit = placement["fit"]
    print(f"sampler_delay_ps = {fit['delay'] * 1e12:.1f}")
    print(f"sampler_carry = {fit['carry']:.2f}")
    print(f"sampler_offset_mv = {fit['offset'] * 1e3:.1f}")
    print(f"sweep_span_deg = {fit['span_deg']:.0f}")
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
    print(f"closed_loop_s = {seconds:.0f}")
    print(f"bench_s = {time.time() - started:.0f}")
    print(f"power_mw = {result['power']:.3f}")
    if result["spur"] is not None:
        print(f"ref_spur_dbc = {result['spur']:.2f}")
    print(f"locked = {int(locked)}", flush=True)

    # MODEL AGAINST TRANSISTORS ON THE STEP
    # A model that can't be measured leaves model_error_pct unprinted, so model_agreement fails on its
    # own row while the transistor figures above still stand.
    try:
        params, _ = model_job.result()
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


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"# lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
