"""Block measurements at one corner, the linear loop and the cold start; run by signoff as the model bench, or by hand."""

import argparse
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from bauquad import blocks, jitter, loop, loopmodel, measure, ringnoise, spice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COLDSTART = ROOT / "model/coldstart.py"
COLDSTART_SECONDS = 600
TARGET = 600e6
ENDS = {"low": 0.30, "high": 0.80}
PLAN_GAIN = 1.2 * 10e-6 * 12e3 * 100e6
PLOT = ROOT / "benches/plot_phase_noise.py"

# The jitter row is judged at ss alone. The noise runs take minutes, and the model's fault reruns the
# bench at every corner, so they run where the row is.
JITTER_CORNERS = ("ss",)


def loop_gain_ratio(params, kvco):
    """Kpd gm R |Kvco| over the budget's 1.2 V/rad, 10 uS, 12 kohm and 100 MHz/V."""
    gain = params["kpd_v_per_rad"] * params["gm_s"] * params["filter"]["r_ohm"] * abs(kvco)
    return gain / PLAN_GAIN


def measure_blocks(bench, log):
    # REGULATOR LEVEL AND RING GRID
    state = loop.settle(bench, 16, 0.55, 8, log=log)

    def ring():
        table = blocks.ring_grid(bench, state["vreg"], state, log=log)

        # OSCILLATOR GAIN AT EACH RATIO AND WINDOW END
        kvco = {}
        for ratio, target in blocks.TARGETS.items():
            for end, vctrl in ENDS.items():
                kvco[ratio, end] = blocks.kvco_at(bench, table, state["vreg"], target, vctrl, state,
                                                  log=log)
        return table, kvco

    # The transconductor's deck runs its own ring and takes minutes, so it runs beside the ring's.
    (table, kvco), sscp = loop.parallel(ring, lambda: blocks.transconductor(bench))

    # 600 MHZ POINT: SETTLED REGULATOR, TEMPERATURE AND SUPPLY GAIN
    band, vctrl = blocks.tuning_point(table, TARGET, 0.55)
    settled = loop.settle(bench, band, vctrl, 8, log=log)
    vreg = settled["vreg"]
    frequency, current = blocks.ring_run(bench, "point", band, vctrl, vreg, state=settled)
    cold, hot = (blocks.ring_frequency(bench, f"point_t{temp:g}", band, vctrl, vreg, temp=temp,
                                       state=settled)
                 for temp in blocks.TEMPERATURES)
    step = blocks.VREG_STEP
    down = blocks.ring_frequency(bench, "point_vreg_low", band, vctrl - step, vreg - step, state=settled)
    up = blocks.ring_frequency(bench, "point_vreg_high", band, vctrl + step, vreg + step, state=settled)
    span = blocks.TEMPERATURES[1] - blocks.TEMPERATURES[0]
    log(f"point: band {band} vctrl {vctrl:.3f} V, {frequency / 1e6:.2f} MHz, "
        f"{cold / 1e6:.1f} MHz at {blocks.TEMPERATURES[0]:g} C, {hot / 1e6:.1f} MHz at "
        f"{blocks.TEMPERATURES[1]:g} C, ring {current * 1e3:.3f} mA")

    # DETECTOR, TRANSCONDUCTOR, FILTER AND HELPER
    sampler = blocks.sampler_sweep(bench, band, vctrl, vreg, log=log)
    lpf, preset = blocks.loop_filter(bench)
    helper = blocks.helper_current(bench)

    # REGULATOR DRIFT AND RIPPLE
    drift = blocks.regulator_drift(bench, current)
    # The fit starts 50 ns in rather than the supply sweep's 150 ns. At tt on 5e32513 the deviation
    # read 39.34 kHz from 50 ns and 39.02 kHz from 150 ns on the same waveform (0.04 ps).
    deviation, ripple_hz = blocks.ripple_deviation(bench, band, vctrl, settled, log=log,
                                                   settle=blocks.MODEL_RIPPLE_SETTLE)

    if bench.corner not in blocks.PFD_DZ_RECORDED:
        raise blocks.BlockError(f"no recorded pfd_dz figures for corner {bench.corner}")
    recorded = blocks.PFD_DZ_RECORDED[bench.corner]
    params = {
        "corner": bench.corner, "vdd": bench.vdd, "vdda": bench.vdda, "temp_c": bench.temp,
        "ring": {"bands": list(blocks.BANDS), "vctrl_v": list(blocks.WINDOW),
                 "freq_hz": table.tolist()},
        "ring_temp_per_c": (hot - cold) / span / frequency,
        "ring_vreg_hz_per_v": (up - down) / (2 * step),
        "kpd_v_per_rad": sampler["kpd"],
        "gm_s": sscp["gm_s"],
        "sscp_linear_v": sscp["linear_v"],
        "filter": lpf,
        "preset_ratio": preset,
        "helper_a": helper,
        "dead_zone_s": recorded["dead_zone_s"],
        "pfd_reset_s": recorded["pfd_reset_s"],
        "ldo": {"vreg_v": vreg, **blocks.LDO_DESIGN, **drift},
        "loop_delay_s": 0.5 / loopmodel.REF_HZ,
    }
    extra = dict(kvco=kvco, ripple_deviation_hz=deviation, ripple_ring_hz=ripple_hz,
                 lock_deg=sampler["lock_deg"], common_v=sampler["common_v"], sscp=sscp,
                 band=band, vctrl=vctrl, ring_ma=current * 1e3, settled=settled)
    return params, extra


def jitter_budget(bench, params, extra, log):
    """Each source shaped by its own transfer and integrated over the band, at both window ends'
    Kvco for N = 8; the worse end is printed."""
    started = time.time()
    sources, info = ringnoise.sources(bench, extra["band"], extra["vctrl"], extra["settled"], params,
                                      log=log)
    budgets = [jitter.budget(sources, loopmodel.Loop(params, ratio, point["kvco"]))
               for (ratio, end), point in extra["kvco"].items() if ratio == 8]
    if not budgets:
        raise loopmodel.ModelError("no Kvco was measured for N = 8")
    result = jitter.worst(budgets)
    for name, value in jitter.figures(result):
        print(f"{name} = {value:.3f}")
    print(f"ring_l_1mhz_dbc = {info['l_1mhz_dbc']:.2f}")
    print(f"ring_power_mw = {info['ring_power_w'] * 1e3:.3f}")
    print(f"ring_fom_db = {info['fom_db']:.2f}")
    print(f"ring_fom_limit_db = {info['fom_limit_db']:.2f}")
    print(f"isf_kicks = {info['kicks']}")
    print(f"noise_s = {time.time() - started:.0f}", flush=True)

    # Plot input, kept beside the run for benches/plot_phase_noise.py
    free = jitter.free_running_psd(sources, result["plot"]["freq_hz"])
    jitter.write_json(result, bench.workdir / "noise_budget.json",
                      extra={"corner": bench.corner, "free_running": free})
    (bench.workdir / "noise_sources.json").write_text(
        json.dumps(dict(sources=sources, info=info), indent=1, default=float) + "\n")


def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", help="run by hand at this corner, outside signoff")
    parser.add_argument("--workdir", default="build/model")
    parser.add_argument("--cells", help="by hand, the folder of cells to use in place of ip/")
    parser.add_argument("--measure-only", action="store_true",
                        help="by hand, stop after the block measurements and the linear loop")
    options = parser.parse_args()
    if options.corner:
        bench = spice.Bench.hand(options.corner, Path(options.workdir) / options.corner,
                                 cells_from=options.cells)
    else:
        bench = spice.Bench.from_env()
    log = lambda text: print(f"# {text}", flush=True)
    started = time.time()

    try:
        params, extra = measure_blocks(bench, log)
    except (spice.SimulationError, measure.MeasureError, loopmodel.ModelError) as error:
        print(f"# model bench failed: {error}", file=sys.stderr)
        return 1
    path = bench.workdir / "model_params.json"
    path.write_text(json.dumps(params, indent=1) + "\n")

    # The 600 MHz point and its settled state, for the supply sweep and the noise runs by hand
    point = dict(band=extra["band"], vctrl=extra["vctrl"], ring_ma=extra["ring_ma"],
                 kvco={f"n{ratio}_{end}": value for (ratio, end), value in extra["kvco"].items()},
                 ripple_deviation_hz=extra["ripple_deviation_hz"],
                 ripple_ring_hz=extra["ripple_ring_hz"], settled=extra["settled"])
    (bench.workdir / "model_point.json").write_text(json.dumps(point, indent=1) + "\n")

    # LOOP CASES
    print(f"kpd_v_per_rad = {params['kpd_v_per_rad']:.4f}")
    print(f"gm_us = {params['gm_s'] * 1e6:.3f}")
    print(f"gm_dc_us = {extra['sscp']['gm_dc_s'] * 1e6:.3f}")
    print(f"gm_pulse_us = {extra['sscp']['gm_pulse_s'] * 1e6:.3f}")
    print(f"pul_ratio = {extra['sscp']['pul_ratio']:.4f}")
    print(f"sscp_common_v = {extra['sscp']['common_v']:.3f}")
    print(f"sscp_linear_v = {params['sscp_linear_v']:.3f}")
    print(f"r_kohm = {params['filter']['r_ohm'] / 1e3:.3f}")
    print(f"c1_pf = {params['filter']['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {params['filter']['c2_f'] * 1e12:.3f}")
    print(f"helper_ua = {params['helper_a'] * 1e6:.2f}")
    print(f"ring_temp_pct_per_c = {params['ring_temp_per_c'] * 100:.4f}")
    print(f"ring_vreg_mhz_per_v = {params['ring_vreg_hz_per_v'] / 1e6:.1f}")
    print(f"vreg_v = {params['ldo']['vreg_v']:.4f}")
    print(f"lock_point_deg = {extra['lock_deg']:.1f}")
    print(f"held_common_v = {extra['common_v']:.3f}")
    error_at_ripple = 0.0
    for (ratio, end), point in extra["kvco"].items():
        model = loopmodel.Loop(params, ratio, point["kvco"])
        name = f"n{ratio}_{end}"
        bandwidth = model.bandwidth_hz() / 1e6
        margin = model.phase_margin_deg()
        print(f"kvco_mhz_per_v_{name} = {point['kvco'] / 1e6:.1f}")
        print(f"crossover_mhz_{name} = {model.crossover_hz() / 1e6:.3f}")
        print(f"bandwidth_mhz_{name} = {bandwidth:.3f}")
        print(f"phase_margin_deg_{name} = {margin:.2f}")
        print(f"loop_gain_ratio_{name} = {loop_gain_ratio(params, point['kvco']):.3f}")
        print(f"bandwidth_mhz = {bandwidth:.3f}")
        print(f"phase_margin_deg = {margin:.2f}")
        if ratio == 8:
            error_at_ripple = max(error_at_ripple, float(abs(model.error_transfer(blocks.RIPPLE_HZ))))

    # SUPPLY-INDUCED JITTER
    jitter = loopmodel.supply_jitter_pp_s(extra["ripple_deviation_hz"], blocks.RIPPLE_HZ,
                                          extra["ripple_ring_hz"], error_at_ripple)
    print(f"ripple_deviation_khz = {extra['ripple_deviation_hz'] / 1e3:.2f}")
    print(f"error_transfer_5mhz = {error_at_ripple:.3f}")
    print(f"supply_jitter_pp_ps = {jitter * 1e12:.2f}")

    # JITTER BUDGET, AN ESTIMATE FROM SIMULATED SENSITIVITIES
    if bench.corner in JITTER_CORNERS:
        try:
            jitter_budget(bench, params, extra, log)
        except (spice.SimulationError, measure.MeasureError, loopmodel.ModelError) as error:
            print(f"# jitter budget failed: {error}", file=sys.stderr)
            return 1
    print(f"measure_s = {time.time() - started:.0f}", flush=True)
    if options.measure_only:
        return 0

    # COLD START OF THE REAL-NUMBER MODEL
    if not COLDSTART.exists():
        print(f"# cold start: {COLDSTART.relative_to(ROOT)} is missing", file=sys.stderr)
        return 1
    try:
        run = subprocess.run([sys.executable, str(COLDSTART), "--params", str(path),
                              "--workdir", str(bench.workdir / "coldstart")],
                             cwd=ROOT, capture_output=True, text=True, timeout=COLDSTART_SECONDS)
    except subprocess.TimeoutExpired:
        print(f"# cold start ran past {COLDSTART_SECONDS} s", file=sys.stderr)
        return 1
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        print(f"# cold start failed with exit {run.returncode}", file=sys.stderr)
        return 1
    print(f"bench_s = {time.time() - started:.0f}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
