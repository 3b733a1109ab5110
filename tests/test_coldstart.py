import copy
import importlib.util
import json
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("coldstart", MODEL / "coldstart.py")
coldstart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coldstart)


def tt_data():
    return json.loads((CASES / "model_params_tt.json").read_text())


def write(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def simulate(tmp_path, sources, top):
    binary = tmp_path / "bench.vvp"
    files = [str(p) for p in sources]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + files, check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return {k: float(v) for k, v in values.items()}


# PARAMETER FILE

@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_case_files_load(corner):
    params = coldstart.load_params(CASES / f"model_params_{corner}.json")
    assert params["corner"] == corner
    assert len(params["ring"]["freq_hz"]) == len(params["ring"]["bands"])


def test_overrides_reach_the_model(tmp_path):
    text = coldstart.include_text(coldstart.load_params(write(tmp_path, tt_data())))
    assert ".gm_s(9.53e-06)" in text
    assert ".dead_zone_up_s(2.1e-09)" in text and ".dead_zone_dn_s(2.2e-09)" in text
    assert ".ring_vreg_nom(1.2)" in text and ".vreg_vdda_v_per_v(0.8)" in text
    assert "`define BQ_RING_FREQ '{336620000, 322240000," in text


@pytest.mark.parametrize("path", [("gm_s",), ("filter", "c2_f"), ("ldo", "recover_s"), ("ring", "freq_hz"),
                                  ("dead_zone_s",), ("corner",), ("loop_delay_s",)])
def test_missing_key_fails(tmp_path, path):
    data = tt_data()
    node = data
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(coldstart.ParamsError, match="missing key"):
        coldstart.load_params(write(tmp_path, data))


def test_garbled_file_fails(tmp_path):
    text = (CASES / "model_params_tt.json").read_text()
    path = tmp_path / "params.json"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(coldstart.ParamsError, match="not JSON"):
        coldstart.load_params(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(coldstart.ParamsError, match="cannot read"):
        coldstart.load_params(tmp_path / "absent.json")


@pytest.mark.parametrize("change", ["short_row", "text_value", "nan_value", "descending", "negative", "window"])
def test_bad_values_fail(tmp_path, change):
    data = tt_data()
    if change == "short_row":
        data["ring"]["freq_hz"][1].pop()
    elif change == "text_value":
        data["gm_s"] = "10u"
    elif change == "nan_value":
        data["filter"]["r_ohm"] = float("nan")
    elif change == "descending":
        data["ring"]["vctrl_v"] = data["ring"]["vctrl_v"][::-1]
    elif change == "negative":
        data["helper_a"] = -40e-6
    elif change == "window":
        data["dead_zone_s"] = [2.1e-9]
    with pytest.raises(coldstart.ParamsError):
        coldstart.load_params(write(tmp_path, data))


def test_runner_exits_on_bad_file(tmp_path):
    path = tmp_path / "params.json"
    path.write_text("{")
    assert coldstart.main(["--params", str(path), "--workdir", str(tmp_path / "run")]) == 2


# RESULT LINE

def test_result_line_parses_and_rejects_garbage():
    line = ("RESULT ratio=6 phase=2 drift=0 locked=1 lock_time_us=14.5 band=5 vctrl_v=0.5 ring_mhz=450.0 "
            "cal_failed=0 holds=1 count_errors=0 fire_pulses=0 lock_drops=0 vctrl_min_v=0.5 vctrl_max_v=0.51 "
            "skew_min_ns=0.4 skew_max_ns=0.5 fault_seen=0 fault_temp_c=27.0 fault_vdda_v=1.5 fault_skew_ns=0.0 "
            "stop_move_mv=0.0 lost_ref_seen=0 relocked=0 relock_us=0.0 "
            "assertions=3 checks=100\nASSERTIONS regulator_not_recovered = 3\n")
    result = coldstart.parse_result(line)
    assert result["lock_time_us"] == 14.5 and result["kinds"] == {"regulator_not_recovered": 3}
    with pytest.raises(coldstart.SimulationError):
        coldstart.parse_result(line.replace("locked=1 ", "locked= "))
    with pytest.raises(coldstart.SimulationError):
        coldstart.parse_result("no result here\n")
    with pytest.raises(ValueError):
        coldstart.parse_result(line.replace("=14.5", "=fast"))


def test_worst_lock_time_in_both_orders():
    def results(first, second):
        table = {}
        for ratio in coldstart.RATIOS:
            for phase in coldstart.PHASES:
                table[ratio, phase] = {"lock_time_us": 10.0, "locked": 1, "kinds": {}, "checks": 1,
                                       "assertions": 0}
        table[6, 1]["lock_time_us"] = first
        table[6, 6]["lock_time_us"] = second
        return dict(line.split(" = ") for line in coldstart.report_cold(table))

    assert results(17.25, 12.0)["lock_time_us_n6"] == "17.250"
    assert results(12.0, 17.25)["lock_time_us_n6"] == "17.250"
    assert results(12.0, 17.25)["lock_time_us_n7"] == "10.000"


# RING EQUATION

RING_BENCH = r"""
`timescale 1ns/1fs
`define BQ_RING_BANDS '{0.0, 10.0, 31.0}
`define BQ_RING_VCTRL '{0.3, 0.55, 0.8}
`define BQ_RING_FREQ '{330e6, 310e6, 300e6, 640e6, 590e6, 570e6, 1100e6, 1040e6, 1000e6}
module ring_bench;
  real vreg = 1.2, vctrl = 0.55, temp_c = 27.0;
  logic [4:0] band = 5'd10;
  logic ck0, ck90;
  real freq_hz, t0, c0, rise[$], rise90[$];
  vco_ring_model #(.temp_per_c(-0.00165), .vreg_hz_per_v(5.3e8), .vreg_nom(1.2), .temp_nom(27.0)) ring (
    .vreg(vreg), .vctrl(vctrl), .temp_c(temp_c), .shift(0.0), .band(band),
    .ck0(ck0), .ck90(ck90), .freq_hz(freq_hz), .phase_t0_s(t0), .phase_c0(c0));
  always @(posedge ck0) rise.push_back($realtime);
  always @(posedge ck90) rise90.push_back($realtime);
  initial begin
    #20 $display("grid_hz = %.6e", freq_hz);
    $display("period_ns = %.9f", (rise[rise.size() - 1] - rise[1]) / (rise.size() - 2));
    $display("quarter_ns = %.9f", rise90[rise90.size() - 1] - rise[rise.size() - 1]);
    band = 5'd5; vctrl = 0.425;
    #5 $display("between_hz = %.6e", freq_hz);
    band = 5'd10; vctrl = 0.55; temp_c = 125.0;
    #5 $display("hot_hz = %.6e", freq_hz);
    temp_c = 27.0; vreg = 1.21; vctrl = 0.56;
    #5 $display("vreg_hz = %.6e", freq_hz);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def ring(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring")
    bench = folder / "ring_bench.sv"
    bench.write_text(RING_BENCH)
    return simulate(folder, [bench, MODEL / "vco_ring_model.sv"], "ring_bench")


def test_ring_at_grid_point(ring):
    assert ring["grid_hz"] == pytest.approx(590e6, rel=1e-9)
    assert ring["period_ns"] == pytest.approx(1e9 / 590e6, rel=1e-6)


def test_ring_quarter_phase(ring):
    assert ring["quarter_ns"] == pytest.approx(0.25e9 / 590e6, rel=1e-4)


def test_ring_between_grid_points(ring):
    # Band 5 lies halfway between bands 0 and 10, vctrl 0.425 V halfway between 0.3 and 0.55 V.
    low = 0.5 * (330e6 + 310e6)
    high = 0.5 * (640e6 + 590e6)
    assert ring["between_hz"] == pytest.approx(0.5 * (low + high), rel=1e-9)


def test_ring_temperature_slows_it(ring):
    assert ring["hot_hz"] == pytest.approx(590e6 * (1 - 0.00165 * 98.0), rel=1e-9)
    assert ring["hot_hz"] < ring["grid_hz"]


def test_ring_supply_term(ring):
    # vctrl follows vreg through the filter, so only the supply term moves the ring.
    assert ring["vreg_hz"] == pytest.approx(590e6 + 5.3e8 * 0.01, rel=1e-9)


# PUMP AND FILTER EQUATIONS

PUMP_BENCH = r"""
`timescale 1ns/1fs
module pump_bench;
  real vs = 0.1, i_out, charge = 0.0, i_last = 0.0, t_last = 0.0;
  logic pul = 1'b0, en = 1'b1;
  sscp_model #(.gm_s(10e-6), .linear_v(0.25)) pump (.vs(vs), .pul(pul), .en(en), .i_out(i_out));
  always @(i_out) begin
    charge = charge + i_last * ($realtime - t_last) * 1e-9;
    i_last = i_out;
    t_last = $realtime;
  end
  task pulses(input int count);
    repeat (count) begin #5 pul = 1'b1; #(1.0e3 / 600.0) pul = 1'b0; #(40.0 / 3.0 - 5.0 - 1.0e3 / 600.0); end
    charge = charge + i_last * ($realtime - t_last) * 1e-9;
    t_last = $realtime;
  endtask
  initial begin
    pulses(8);
    $display("charge_c = %.9e", charge);
    $display("mean_a = %.9e", charge / (8 * 40.0e-9 / 3.0));
    charge = 0.0; vs = -0.4; pulses(1);
    $display("clipped_c = %.9e", charge);
    charge = 0.0; en = 1'b0; vs = 0.1; pulses(1);
    $display("disabled_c = %.9e", charge);
    $finish;
  end
endmodule
"""

FILTER_BENCH = r"""
`timescale 1ns/1fs
module filter_bench;
  real i_in = 0.0, vreg = 1.2, vctrl;
  logic preset = 1'b1;
  lpf_model #(.r_ohm(12e3), .c1_f(40e-12), .c2_f(1.5e-12), .preset_ratio(0.46)) filter (
    .i_in(i_in), .vreg(vreg), .preset(preset), .vctrl(vctrl));
  real start_v;
  initial begin
    #10000 $display("preset_v = %.9f", vctrl);
    preset = 1'b0;
    #100 start_v = vctrl;
    i_in = 10e-6; #2 i_in = 0.0;
    #1 $display("kick_v = %.9f", vctrl - start_v);
    #2000 $display("settled_v = %.9f", vctrl - start_v);
    vreg = 1.1;
    #1 $display("follow_v = %.9f", vctrl - start_v);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def pump(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump")
    bench = folder / "pump_bench.sv"
    bench.write_text(PUMP_BENCH)
    return simulate(folder, [bench, MODEL / "sscp_model.sv"], "pump_bench")


@pytest.fixture(scope="module")
def lpf(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lpf")
    bench = folder / "filter_bench.sv"
    bench.write_text(FILTER_BENCH)
    return simulate(folder, [bench, MODEL / "lpf_model.sv"], "filter_bench")


def test_pump_charge_for_held_value(pump):
    # 10 uS times 0.1 V for one 600 MHz period, eight times
    assert pump["charge_c"] == pytest.approx(8 * 10e-6 * 0.1 / 600e6, rel=1e-6)


def test_pump_duty_is_one_period_in_eight(pump):
    assert pump["mean_a"] == pytest.approx(10e-6 * 0.1 / 8, rel=1e-6)


def test_pump_clips_and_keeps_sign(pump):
    assert pump["clipped_c"] == pytest.approx(-10e-6 * 0.25 / 600e6, rel=1e-6)


def test_pump_off_without_enable(pump):
    assert pump["disabled_c"] == 0.0


def test_filter_preset_and_charge(lpf):
    assert lpf["preset_v"] == pytest.approx(0.46 * 1.2, abs=1e-6)
    # 20 fC first lands on C2 alone, then spreads over C1 and C2 through R.
    assert lpf["kick_v"] == pytest.approx(20e-15 / 1.5e-12 * math.exp(-1e-9 / (12e3 * 40e-12 * 1.5e-12 / 41.5e-12)),
                                          rel=0.1)
    assert lpf["settled_v"] == pytest.approx(20e-15 / 41.5e-12, rel=1e-4)
    assert lpf["follow_v"] == pytest.approx(20e-15 / 41.5e-12 - 0.1, rel=1e-4)


def test_unlocked_run_reports_the_bound():
    table = {}
    for ratio in coldstart.RATIOS:
        for phase in coldstart.PHASES:
            table[ratio, phase] = {"lock_time_us": 12.0, "locked": 1, "kinds": {}, "checks": 1, "assertions": 0}
    bound_us = coldstart.BOUND_CYCLES / coldstart.REF_HZ * 1e6
    table[7, 3] = {"lock_time_us": bound_us, "locked": 0, "kinds": {}, "checks": 1, "assertions": 0}
    figures = dict(line.split(" = ") for line in coldstart.report_cold(table) if not line.startswith("#"))
    assert figures["lock_time_us_n7"] == f"{bound_us:.3f}"
    assert figures["lock_time_us"] == f"{bound_us:.3f}"
    assert figures["cold_start_failures"] == "1"


# SAMPLER SIGN

SAMPLER_BENCH = r"""
`timescale 1ns/1fs
module sampler_bench;
  logic ref_clk = 1'b0;
  real t0 = 0.0, c0 = 0.0, freq_hz = 600e6, vs, error_rad;
  sspd_model #(.kpd_v_per_rad(1.2), .carry(0.25)) sampler (
    .ref_clk(ref_clk), .phase_t0_s(t0), .phase_c0(c0), .freq_hz(freq_hz), .vs(vs), .error_rad(error_rad));
  initial begin
    // The ring crossed 0.05 cycles before this edge, so it leads.
    c0 = 7.0;
    t0 = 10e-9 - 0.05 / 600e6;
    #10 ref_clk = 1'b1;
    #1 $display("lead_rad = %.9f", error_rad);
    $display("first_v = %.9f", vs);
    ref_clk = 1'b0;
    t0 = 20e-9 - 0.05 / 600e6;
    #9 ref_clk = 1'b1;
    #1 $display("second_v = %.9f", vs);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def sampler(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sampler")
    bench = folder / "sampler_bench.sv"
    bench.write_text(SAMPLER_BENCH)
    return simulate(folder, [bench, MODEL / "sspd_model.sv"], "sampler_bench")


def test_sampler_reads_a_leading_ring_as_positive(sampler):
    assert sampler["lead_rad"] == pytest.approx(2 * math.pi * 0.05, rel=1e-5)


def test_sampler_carry_over(sampler):
    held = 1.2 * 2 * math.pi * 0.05
    assert sampler["first_v"] == pytest.approx(0.75 * held, rel=1e-5)
    assert sampler["second_v"] == pytest.approx(0.25 * 0.75 * held + 0.75 * held, rel=1e-5)


# DIVIDER

DIVIDER_BENCH = r"""
`timescale 1ns/1fs
module divider_bench;
  logic ck = 1'b0, mc, out, div;
  logic [1:0] s;
  int ck_count = 0, last = 0, periods = 0;
  real t_ck = 0.0, delay_sum = 0.0;
  prescaler_model prescaler (.ck(ck), .mc(mc), .out(out));
  counter_model #(.delay_s(400e-12)) counter (.ck(out), .s(s), .extra_delay_s(100e-12), .mc(mc), .div(div));
  always #(0.5e3 / 600.0) ck = ~ck;
  always @(posedge ck) begin ck_count++; t_ck = $realtime; end
  always @(posedge div) begin
    if (periods > 0) delay_sum = delay_sum + ($realtime - t_ck);
    periods++;
    last = ck_count;
  end
  task measure(input int code);
    int first;
    s = code;
    #200;
    @(posedge div);
    first = last;
    periods = 0;
    delay_sum = 0.0;
    repeat (10) @(posedge div);
    $display("n%0d = %.6f", code, (last - first) / 10.0);
    $display("delay%0d_ns = %.6f", code, delay_sum / (periods - 1));
  endtask
  initial begin
    measure(0);
    measure(1);
    measure(2);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    bench = folder / "divider_bench.sv"
    bench.write_text(DIVIDER_BENCH)
    return simulate(folder, [bench, MODEL / "prescaler_model.sv", MODEL / "counter_model.sv"], "divider_bench")


@pytest.mark.parametrize("code", [0, 1, 2])
def test_divider_ratio(divider, code):
    assert divider[f"n{code}"] == 6 + code


def test_divider_delay(divider):
    # div follows the ring edge by the block delay plus the added skew
    assert divider["delay2_ns"] == pytest.approx(0.5, abs=1e-6)
