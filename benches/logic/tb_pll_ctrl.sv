`timescale 1ns/1fs
// Self-checking bench of pll_ctrl with its loops closed around the Bauquad model.

module tb_pll_ctrl;

  localparam real REF_PERIOD_NS = 1.0e3 / 75.0;
  localparam int  LOCK_BOUND    = 1500;     // reference cycles from reset, 20 us
  localparam int  RELOCK_BOUND  = 1000;     // from a restart at the helper step
  localparam real TIME_LIMIT_NS = 3.0e6;

  // STATUS[7:4] encoding of the sequencer
  localparam logic [3:0] S_REGULATOR = 4'd0, S_PRESET = 4'd1, S_SEARCH_SETTLE = 4'd2, S_SEARCH_COUNT = 4'd3,
                         S_HELPER = 4'd4, S_HELPER_COUNT = 4'd5, S_HANDOVER = 4'd6, S_LOCK_COUNT = 4'd7,
                         S_LOCKED = 4'd8, S_REF_LOST = 4'd9, S_REF_RETURN = 4'd10, S_CAL_FAILED = 4'd11;

  // CONTROLLER AND MODEL
  logic       ref_in = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'h2;
  logic [7:0] reg_wdata = 8'h00;
  logic [7:0] reg_rdata;
  logic       en_bias, en_ldo, fast, preset, en_ss, en_fll, dz;
  logic [4:0] band;
  logic [1:0] s;
  logic       locked, lost_ref, cal_failed;
  logic       div, model_fire, ck0, ck90, pul;
  logic       extra_fire = 1'b0;
  real        temp_c = 27.0, vdda = 1.5, skew_s = 0.0, ring_shift = 0.0;
  real        vctrl, vreg, ring_hz, phase_err_rad, ipump_a;

  wire fire = model_fire | extra_fire;

  pll_ctrl u_ctrl (
    .ref_clk(ref_in), .rst_n(rst_n), .div_clk(div), .fire(fire),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .en_bias(en_bias), .en_ldo(en_ldo), .fast(fast), .band(band), .s(s),
    .preset(preset), .en_ss(en_ss), .en_fll(en_fll), .dz(dz),
    .locked(locked), .lost_ref(lost_ref), .cal_failed(cal_failed)
  );

  bauquad_model u_model (
    .ref_in(ref_in), .en_bias(en_bias), .en_ldo(en_ldo), .fast(fast), .band(band), .s(s),
    .preset(preset), .en_ss(en_ss), .en_fll(en_fll), .dz(dz),
    .div(div), .fire(model_fire), .ck0(ck0), .ck90(ck90), .pul(pul),
    .temp_c(temp_c), .vdda(vdda), .div_skew_s(skew_s), .ring_shift(ring_shift),
    .vctrl(vctrl), .vreg(vreg), .ring_hz(ring_hz), .phase_err_rad(phase_err_rad), .ipump_a(ipump_a)
  );

  // REFERENCE
  // Edges sit on a fixed grid of half periods. A stop skips slots and the reference comes back on its old phase.
  int     ref_skip = 0;
  longint ref_slot = 0;

  initial begin
    #(5.0);
    forever begin
      if (ref_skip > 0) ref_skip--;
      else              ref_in = ~ref_in;
      ref_slot++;
      #(5.0 + ref_slot * REF_PERIOD_NS / 2.0 - $realtime);
    end
  end

  // BOOKKEEPING
  int    failures = 0, unknown_outputs = 0, cases = 0, failed_cases = 0;
  int    case_failures = 0;
  string case_name = "none";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      $display("  FAIL %s: %s (at %.3f us)", case_name, what, $realtime * 1.0e-3);
    end
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    cases++;
    $display("CASE %s", name);
  endtask

  task automatic end_case;
    if (case_failures != 0) failed_cases++;
    if (case_failures == 0) $display("CASE %s: pass", case_name);
    else                    $display("CASE %s: FAIL (%0d)", case_name, case_failures);
    ring_shift = 0.0;
    extra_fire = 1'b0;
  endtask

  task automatic finish_bench;
    $display("CASES %0d run, %0d failed", cases, failed_cases);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  endtask

  initial begin
    #(TIME_LIMIT_NS);
    check(1'b0, "time limit of the whole bench reached");
    finish_bench();
  end

  // UNKNOWN OUTPUTS
  // Sampled on every edge of either clock from the first reference edge after the first reset.
  bit  watch_unknown = 1'b0;
  wire [24:0] outputs = {reg_rdata, en_bias, en_ldo, fast, band, s, preset, en_ss, en_fll, dz,
                         locked, lost_ref, cal_failed};

  always @(ref_in) if (!watch_unknown && rst_n === 1'b0) watch_unknown = 1'b1;
  always @(ref_in or posedge div)
    if (watch_unknown && $isunknown(outputs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("  UNKNOWN output %b at %.3f us", outputs, $realtime * 1.0e-3);
    end

  // STATE AND INVARIANTS
  // Every rule below holds in every case, and a break counts against the case that runs.
  logic [3:0] state_seen = 4'd0;
  logic [4:0] band_last = 5'd0;
  logic       locked_last = 1'b0;
  bit         invariants = 1'b0;

  always @(negedge ref_in) begin
    #0.5;
    if (reg_addr == 4'h2) state_seen = reg_rdata[7:4];
    if (invariants) begin
      if (preset && (en_fll || en_ss)) check(1'b0, "a pump is on during preset");
      if (en_ss && !dz)                check(1'b0, "sub-sampling pump on without the dead zone");
      if (locked && (preset || !dz))   check(1'b0, "locked outside the sub-sampling state");
      if (cal_failed && (en_fll || en_ss || locked)) check(1'b0, "pump on or lock flagged with calibration failed");
      if (locked && locked_last && band != band_last) check(1'b0, "band changed while locked");
    end
    band_last = band;
    locked_last = locked;
  end

  // DIVIDER EDGES PER REFERENCE CYCLE
  int div_in_cycle = 0, cycle_count = 0;

  always @(posedge div) div_in_cycle++;
  always @(negedge ref_in) begin
    cycle_count = div_in_cycle;
    div_in_cycle = 0;
  end

  int model_fires = 0, locked_falls = 0;
  always @(posedge model_fire) model_fires++;
  always @(negedge locked) locked_falls++;

  // REGISTER PORT
  task automatic reg_write(input logic [3:0] addr, input logic [7:0] data);
    @(negedge ref_in);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_in);
    reg_we = 1'b0;
    reg_addr = 4'h2;
    reg_wdata = 8'h00;
  endtask

  task automatic reg_read(input logic [3:0] addr, output logic [7:0] data);
    @(negedge ref_in);
    reg_addr = addr;
    #1;
    data = reg_rdata;
    reg_addr = 4'h2;
  endtask

  task automatic expect_reg(input logic [3:0] addr, input logic [7:0] mask, input logic [7:0] value,
                            input string what);
    logic [7:0] data;
    reg_read(addr, data);
    check((data & mask) === (value & mask), $sformatf("%s: register %0h reads %02h, expected %02h under mask %02h",
                                                      what, addr, data, value, mask));
  endtask

  // WAITS
  // Every wait is bounded in reference cycles, and a time-out is a failure.
  task automatic wait_state(input logic [3:0] target, input int bound, input string what, output bit ok);
    int n;
    n = 0;
    while (state_seen != target && n < bound) begin
      @(negedge ref_in);
      #1;
      n++;
    end
    ok = state_seen == target;
    check(ok, $sformatf("%s: state %0d not reached within %0d cycles", what, target, bound));
  endtask

  task automatic wait_locked(input int bound, input string what, output bit ok, output int cycles);
    cycles = 0;
    while (locked !== 1'b1 && cycles < bound) begin
      @(negedge ref_in);
      cycles++;
    end
    ok = locked === 1'b1;
    check(ok, $sformatf("%s: no lock within %0d cycles", what, bound));
  endtask

  // The regulator stays off long enough for the model's vreg and vctrl to fall to zero. Reset is then
  // released a given number of eighths of a period after a reference edge.
  real release_ns;

  task automatic power_up(input int phase);
    @(negedge ref_in);
    rst_n = 1'b0;
    repeat (300) @(negedge ref_in);
    @(posedge ref_in);
    #(phase * REF_PERIOD_NS / 8.0 + 0.01);
    rst_n = 1'b1;
    release_ns = $realtime;
  endtask

  // A held lock has one divider edge in every reference cycle and no fire pulse.
  task automatic hold_lock(input int n, input string what);
    int bad, fires_before, drops, falls_before;
    bad = 0;
    drops = 0;
    fires_before = model_fires;
    falls_before = locked_falls;
    repeat (n) begin
      @(negedge ref_in);
      #0.1;
      if (cycle_count != 1) bad++;
      if (locked !== 1'b1) drops++;
    end
    check(bad == 0, $sformatf("%s: %0d of %0d cycles without exactly one divider edge", what, bad, n));
    check(drops == 0 && locked_falls == falls_before,
          $sformatf("%s: lock dropped in %0d of %0d cycles and fell %0d times", what, drops, n, locked_falls - falls_before));
    check(model_fires == fires_before, $sformatf("%s: %0d fire pulses while locked", what, model_fires - fires_before));
  endtask

  task automatic check_frequency(input int n, input string what);
    real error;
    error = ring_hz / (n * 75.0e6) - 1.0;
    check(error < 1.0e-3 && error > -1.0e-3,
          $sformatf("%s: ring at %.3f MHz, %.3f%% from %0d MHz", what, ring_hz * 1.0e-6, error * 100.0, n * 75));
  endtask

  // COLD START
  // Each step is timed from reset (fast start 1 us, search from 2.5 us, then helper, count, handover and lock).
  task automatic cold_start(input int n, input int phase, input bit timed, output bit ok);
    int  cycles, fast_cycles, helper_at, handover_at;
    real lock_us;

    power_up(phase);
    if (n != 8) reg_write(4'h0, 8'(n - 6));
    check(s == 2'(n - 6), $sformatf("s reads %0d for a divide ratio of %0d", s, n));

    // Fast start
    cycles = 0;
    while (fast !== 1'b1 && cycles < 8) begin @(negedge ref_in); cycles++; end
    check(fast === 1'b1 && en_ldo === 1'b1 && en_bias === 1'b1 && preset === 1'b1,
          "regulator, bias, fast start and preset not on after reset");
    fast_cycles = 0;
    while (fast === 1'b1 && fast_cycles < 200) begin @(negedge ref_in); fast_cycles++; end
    cycles = cycles + fast_cycles;
    check(fast_cycles >= 74 && fast_cycles <= 76, $sformatf("fast high for %0d cycles, not 75", fast_cycles));

    // Search, then the helper with its dead zone off
    while (en_fll !== 1'b1 && cycles < 900) begin @(negedge ref_in); cycles++; end
    helper_at = int'(($realtime - release_ns) / REF_PERIOD_NS);
    if (timed)
      check(helper_at >= 615 && helper_at <= 620,
            $sformatf("helper on %0d cycles after reset, not 2.5 us plus the search (615 cycles)", helper_at));
    check(en_fll === 1'b1 && !preset && !dz && !en_ss, "helper not alone with its dead zone off after the search");

    // Handover with en_ss and dz together
    while (en_ss !== 1'b1 && cycles < LOCK_BOUND) begin @(negedge ref_in); cycles++; end
    handover_at = int'(($realtime - release_ns) / REF_PERIOD_NS);
    check(en_ss === 1'b1 && dz === 1'b1, "no handover with en_ss and dz together");
    check(handover_at - helper_at >= 278, $sformatf("handover %0d cycles after the helper started, under 278",
                                                   handover_at - helper_at));

    // Lock
    while (locked !== 1'b1 && cycles < LOCK_BOUND) begin @(negedge ref_in); cycles++; end
    ok = locked === 1'b1;
    lock_us = ($realtime - release_ns) * 1.0e-3;
    check(ok, $sformatf("no lock within %0d cycles (20 us) of reset", LOCK_BOUND));
    if (ok) begin
      $display("  locked at %.2f us, band %0d, %.3f MHz, vctrl %.3f V", lock_us, band, ring_hz * 1.0e-6, vctrl);
      check(int'(($realtime - release_ns) / REF_PERIOD_NS) - handover_at >= 128 + 112,
          "lock flagged before 1.5 us of settling and 128 exact cycles");
      check_frequency(n, "at lock");
      hold_lock(256, "after lock");
      expect_reg(4'h2, 8'hF7, {S_LOCKED, 4'b0001}, "status while locked");
      expect_reg(4'h3, 8'hFF, {3'b000, band}, "band register");
    end
    check(!cal_failed && !lost_ref, "cal_failed or lost_ref set during a good start");
  endtask

  task automatic cold_start_case(input int n, input int phase);
    bit ok;
    begin_case($sformatf("start_n%0d_phase%0d", n, phase));
    cold_start(n, phase, 1'b1, ok);
    end_case();
  endtask

  // R3: CHOSEN BAND 1.5% SHORT
  // Right after the search the ring is slowed until the helper rails vctrl, the top of the chosen band is read
  // there, and the offset is then set so that this top lies 1.5% under the target.
  task automatic band_short_case;
    bit         ok;
    int         cycles, chosen;
    real        top_hz, t0;

    begin_case("band_short_r3");
    power_up(3);
    wait_state(S_HELPER, 900, "search", ok);
    chosen = band;
    ring_shift = -0.30;
    cycles = 0;
    while (vctrl > 0.005 && cycles < 120) begin @(negedge ref_in); cycles++; end
    check(vctrl <= 0.005, "helper did not rail vctrl");
    top_hz = ring_hz / (1.0 + ring_shift);
    ring_shift = 0.985 * 600.0e6 / top_hz - 1.0;
    repeat (20) @(negedge ref_in);
    $display("  search kept band %0d, which now tops out at %.2f MHz with vctrl at %.3f V", chosen,
             ring_hz * 1.0e-6, vctrl);
    check(vctrl <= 0.005 && ring_hz > 0.982 * 600.0e6 && ring_hz < 0.988 * 600.0e6,
          "the chosen band does not top out 1.5% short");

    wait_state(S_HELPER_COUNT, 200, "first exact count", ok);
    cycles = 0;
    while (state_seen == S_HELPER_COUNT && cycles < 200) begin
      @(negedge ref_in);
      #1;
      cycles++;
      check(locked !== 1'b1, "lock flagged in the short band");
    end
    check(state_seen == S_HELPER && band == chosen + 1,
          $sformatf("after a short count the state is %0d and the band %0d, not a retry in band %0d",
                    state_seen, band, chosen + 1));
    wait_locked(LOCK_BOUND, "after the band retry", ok, cycles);
    if (ok) begin
      t0 = ($realtime - release_ns) * 1.0e-3;
      $display("  locked at %.2f us, band %0d, %.3f MHz, vctrl %.3f V", t0, band, ring_hz * 1.0e-6, vctrl);
      check(t0 <= 20.0, $sformatf("lock with one retry at %.2f us, over 20 us", t0));
      check(band == chosen + 1, $sformatf("locked in band %0d, not %0d", band, chosen + 1));
      check_frequency(8, "at lock");
      hold_lock(128, "after lock");
    end
    end_case();
  endtask

  // NO BAND REACHES THE TARGET
  task automatic no_band_case(input string name, input real shift, input logic [4:0] nearest);
    bit ok;
    int cycles, lock_seen;

    begin_case(name);
    ring_shift = shift;
    power_up(5);
    cycles = 0;
    lock_seen = 0;
    while (cal_failed !== 1'b1 && cycles < LOCK_BOUND) begin
      @(negedge ref_in);
      cycles++;
      if (locked === 1'b1) lock_seen++;
    end
    check(cal_failed === 1'b1, "calibration did not fail");
    check(lock_seen == 0, "lock flagged although no band reaches the target");
    if (cal_failed === 1'b1) begin
      $display("  calibration failed %.2f us after reset, band %0d held", ($realtime - release_ns) * 1.0e-3, band);
      repeat (64) @(negedge ref_in);
      check(cal_failed === 1'b1 && !en_fll && !en_ss && !locked, "failed state not held with both pumps off");
      check(band == nearest, $sformatf("band %0d held, not the nearest band %0d", band, nearest));
      expect_reg(4'h2, 8'hF7, {S_CAL_FAILED, 4'b0100}, "status after a failed calibration");
    end
    end_case();
  endtask

  // R4: REFERENCE STOPPED FOR 40 CYCLES
  // vctrl is judged from the eighth divider edge after the pumps stop, when the pump's drop across R has died
  // away (R C1 C2 / (C1 + C2) is 17 ns), against its value before the stop.
  task automatic reference_stop_case;
    bit  ok;
    int  cycles, edges, pumps_off_at, lost_at, returned, helper_at;
    real v_before, v_held, v_worst;

    begin_case("reference_stop_r4");
    cold_start(8, 6, 1'b0, ok);
    if (ok) begin
      repeat (64) @(negedge ref_in);
      @(posedge ref_in);
      v_before = vctrl;
      fork
        begin
          @(negedge ref_in);
          ref_skip = 80;
        end
      join_none

      // Stop, counted in divider edges from the last rising reference edge
      edges = 0;
      pumps_off_at = 0;
      lost_at = 0;
      v_worst = 0.0;
      while (edges < 36) begin
        @(posedge div);
        #0.05;
        edges++;
        if (pumps_off_at == 0 && !en_fll && !en_ss) pumps_off_at = edges;
        if (lost_at == 0 && lost_ref) lost_at = edges;
        if (pumps_off_at != 0 && edges > pumps_off_at + 8 && (vctrl - v_before > v_worst || v_before - vctrl > v_worst))
          v_worst = (vctrl > v_before) ? vctrl - v_before : v_before - vctrl;
      end
      v_held = vctrl;
      $display("  pumps off at divider edge %0d, lost_ref at %0d, vctrl moved at most %.1f mV and held %.1f mV away",
               pumps_off_at, lost_at, v_worst * 1.0e3, (v_held - v_before) * 1.0e3);
      check(pumps_off_at >= 1 && pumps_off_at <= 4,
            $sformatf("pumps off at divider edge %0d after the last reference edge, not within 4", pumps_off_at));
      check(lost_at >= 15 && lost_at <= 16, $sformatf("lost_ref at divider edge %0d, not 16", lost_at));
      check(v_worst < 0.05, $sformatf("vctrl moved %.1f mV while the reference was stopped", v_worst * 1.0e3));
      check(!locked, "lock still flagged without a reference");

      // Return and restart
      returned = 0;
      helper_at = 0;
      while (helper_at == 0 && returned < 200) begin
        @(posedge ref_in);
        returned++;
        #0.5;
        if (en_fll === 1'b1) helper_at = returned;
        else if (returned > 1) check(lost_ref === 1'b1 && !en_ss, "lost_ref dropped or pump on before the restart");
        if (returned == 20) begin
          check(state_seen == S_REF_RETURN || state_seen == S_REF_LOST, "not waiting for the reference");
        end
      end
      $display("  helper restarted on returned reference cycle %0d", helper_at);
      check(helper_at >= 64 && helper_at <= 66, $sformatf("helper restarted after %0d returned cycles, not 64", helper_at));
      @(negedge ref_in);
      #1;
      check(state_seen == S_HELPER && !preset && !lost_ref, "restart not from the helper step");
      wait_locked(RELOCK_BOUND, "after the reference returned", ok, cycles);
      if (ok) begin
        check_frequency(8, "after the reference returned");
        hold_lock(128, "after relock");
      end
    end
    end_case();
  endtask

  // SHORT REFERENCE GAP
  // Five missing cycles turn the pumps off without lost_ref, and the watch window then sees a count error.
  task automatic reference_gap_case;
    bit ok;
    int cycles, edges, pumps_off_at, lost_seen;

    begin_case("reference_gap_5_cycles");
    cold_start(8, 3, 1'b0, ok);
    if (ok) begin
      repeat (16) @(negedge ref_in);
      ref_skip = 10;
      edges = 0;
      pumps_off_at = 0;
      lost_seen = 0;
      while (ref_skip > 0 && edges < 20) begin
        @(posedge div);
        #0.05;
        edges++;
        if (pumps_off_at == 0 && !en_fll && !en_ss) pumps_off_at = edges;
      end
      cycles = 0;
      while (state_seen == S_LOCKED && cycles < 40) begin
        @(negedge ref_in);
        #1;
        cycles++;
        if (lost_ref !== 1'b0) lost_seen++;
      end
      check(state_seen == S_HELPER, $sformatf("state %0d after the gap, not a restart from the helper step", state_seen));
      cycles = 0;
      while (locked !== 1'b1 && cycles < RELOCK_BOUND) begin
        @(negedge ref_in);
        #1;
        cycles++;
        if (lost_ref !== 1'b0) lost_seen++;
      end
      check(pumps_off_at >= 1 && pumps_off_at <= 4, $sformatf("pumps off at divider edge %0d, not within 4", pumps_off_at));
      check(lost_seen == 0, "lost_ref raised by a gap of five cycles");
      check(locked === 1'b1, "no relock after the gap");
      expect_reg(4'h2, 8'h0B, 8'h09, "lost_lock after the gap");
      $display("  pumps off at divider edge %0d, relock %.2f us after the restart", pumps_off_at,
               cycles * REF_PERIOD_NS * 1.0e-3);
    end
    end_case();
  endtask

  // REFERENCE STOPPED DURING THE SEARCH
  // The search cannot be trusted after a loss, so the sequence resumes at the preset.
  task automatic reference_search_case;
    bit ok;
    int cycles, edges, lost_at, preset_seen;

    begin_case("reference_stop_in_search");
    power_up(4);
    wait_state(S_SEARCH_COUNT, 400, "search", ok);
    repeat (5) @(negedge ref_in);
    ref_skip = 80;
    edges = 0;
    lost_at = 0;
    while (ref_skip > 0 && edges < 400) begin
      @(posedge div);
      #0.05;
      edges++;
      if (lost_at == 0 && lost_ref) lost_at = edges;
    end
    check(lost_at != 0, "lost_ref not raised by a stop during the search");
    preset_seen = 0;
    cycles = 0;
    while (locked !== 1'b1 && cycles < LOCK_BOUND) begin
      @(negedge ref_in);
      #1;
      cycles++;
      if (state_seen == S_PRESET) preset_seen++;
    end
    check(preset_seen != 0, "the sequence did not resume at the preset");
    check(locked === 1'b1, "no lock after a stop during the search");
    if (locked === 1'b1) begin
      check_frequency(8, "at lock");
      $display("  lost_ref at divider edge %0d, lock %.2f us after the reference returned", lost_at,
               cycles * REF_PERIOD_NS * 1.0e-3);
    end
    end_case();
  endtask

  // R2: FIRE PULSES IN THE LOCK WINDOW
  // Runts of 0.2 ns come every 4 reference cycles from the first lock window on. Lock must not be flagged, and
  // after the first window and three restarts have failed the sequence must go back to the search.
  bit injecting = 1'b0;

  always @(posedge ref_in)
    if (injecting) begin
      #1.0 extra_fire = 1'b1;
      #0.2 extra_fire = 1'b0;
      repeat (3) @(posedge ref_in);
    end

  task automatic fire_case;
    bit ok;
    int cycles, windows, lock_seen;
    logic [3:0] previous;

    begin_case("fire_in_lock_window_r2");
    power_up(1);
    reg_write(4'h0, 8'h01);
    wait_state(S_LOCK_COUNT, LOCK_BOUND, "first lock window", ok);
    injecting = 1'b1;
    windows = 0;
    lock_seen = 0;
    cycles = 0;
    previous = state_seen;
    while (state_seen != S_SEARCH_SETTLE && cycles < 3000) begin
      @(negedge ref_in);
      #1;
      cycles++;
      if (locked === 1'b1) lock_seen++;
      if (previous == S_LOCK_COUNT && state_seen != S_LOCK_COUNT) windows++;
      previous = state_seen;
    end
    injecting = 1'b0;
    check(lock_seen == 0, $sformatf("lock flagged in %0d cycles while fire pulses came", lock_seen));
    check(state_seen == S_SEARCH_SETTLE, "the sequence did not go back to the search");
    check(windows == 4, $sformatf("%0d failed lock windows before the search, not 4", windows));
    $display("  %0d lock windows failed, then the search restarted", windows);
    wait_locked(LOCK_BOUND, "after the fire pulses stopped", ok, cycles);
    if (ok) begin
      check_frequency(7, "at lock");
      hold_lock(128, "after lock");
    end
    end_case();
  endtask

  // LOSS OF LOCK
  task automatic loss_of_lock_case;
    bit ok;
    int cycles;
    logic [4:0] band_locked;

    begin_case("loss_of_lock");
    cold_start(8, 4, 1'b0, ok);
    if (ok) begin
      // One runt while locked
      band_locked = band;
      @(posedge ref_in);
      #2.0 extra_fire = 1'b1;
      #0.2 extra_fire = 1'b0;
      cycles = 0;
      while (state_seen == S_LOCKED && cycles < 40) begin @(negedge ref_in); #1; cycles++; end
      check(locked !== 1'b1, "one fire pulse did not drop lock within its window");
      check(state_seen == S_HELPER && en_fll && !en_ss && !dz && !preset && band == band_locked,
            "loss of lock did not restart the helper in the same band");
      expect_reg(4'h2, 8'h08, 8'h08, "lost_lock after a fire pulse");
      wait_locked(RELOCK_BOUND, "after a fire pulse", ok, cycles);
      expect_reg(4'h2, 8'h09, 8'h09, "lost_lock kept after relock");
      reg_write(4'h2, 8'h08);
      expect_reg(4'h2, 8'h09, 8'h01, "lost_lock cleared by writing 1");

      // Frequency step of 4%
      ring_shift = 0.04;
      cycles = 0;
      while (state_seen == S_LOCKED && cycles < 64) begin @(negedge ref_in); #1; cycles++; end
      check(locked !== 1'b1, "a 4% frequency step did not drop lock");
      expect_reg(4'h2, 8'h08, 8'h08, "lost_lock after a frequency step");
      wait_locked(RELOCK_BOUND, "after the frequency step", ok, cycles);
      if (ok) begin
        check_frequency(8, "after the frequency step");
        hold_lock(128, "after relock");
      end
    end
    end_case();
  endtask

  // CHANGE OF DIVIDE RATIO WHILE LOCKED
  task automatic ratio_case;
    bit ok, searched;
    int cycles;

    begin_case("ratio_change_while_locked");
    cold_start(8, 7, 1'b0, ok);
    if (ok) begin
      reg_write(4'h0, 8'h00);
      cycles = 0;
      while (locked === 1'b1 && cycles < 4) begin @(negedge ref_in); cycles++; end
      check(locked !== 1'b1 && s == 2'd0, "a new ratio did not drop lock at once");
      searched = 1'b0;
      cycles = 0;
      while (locked !== 1'b1 && cycles < LOCK_BOUND) begin
        @(negedge ref_in);
        #1;
        cycles++;
        if (state_seen == S_SEARCH_COUNT) searched = 1'b1;
      end
      check(searched, "no band search after the ratio changed");
      check(locked === 1'b1, "no lock at 450 MHz after the ratio changed");
      if (locked === 1'b1) begin
        $display("  locked at 450 MHz %.2f us after the write, band %0d", cycles * REF_PERIOD_NS * 1.0e-3, band);
        check_frequency(6, "at lock");
        hold_lock(128, "after lock");
      end
    end
    end_case();
  endtask

  // REGISTERS
  task automatic register_case;
    bit ok, searched;
    int cycles;
    logic [4:0] band_found;

    begin_case("registers");
    power_up(0);
    repeat (4) @(negedge ref_in);

    // Reset values during the fast start
    expect_reg(4'h0, 8'hFF, 8'h02, "CONTROL after reset");
    expect_reg(4'h1, 8'hFF, 8'h00, "BAND_OVERRIDE after reset");
    expect_reg(4'h2, 8'hFF, {S_REGULATOR, 4'b0000}, "STATUS after reset");
    expect_reg(4'h3, 8'hFF, 8'h10, "BAND after reset");
    for (int a = 5; a < 16; a++) expect_reg(4'(a), 8'hFF, 8'h00, "unmapped address");

    // Writable and read-only fields
    reg_write(4'h1, 8'hE5);
    expect_reg(4'h1, 8'hFF, 8'h05, "BAND_OVERRIDE keeps five bits");
    reg_write(4'h1, 8'h00);
    reg_write(4'h2, 8'hF7);
    expect_reg(4'h2, 8'hF7, {S_REGULATOR, 4'b0000}, "STATUS is read-only");
    reg_write(4'h3, 8'h03);
    expect_reg(4'h3, 8'hFF, 8'h10, "BAND is read-only");
    reg_write(4'h0, 8'h03);
    expect_reg(4'h0, 8'hFF, 8'h03, "CONTROL ratio field");
    check(s == 2'd3, "s does not follow the ratio field");
    reg_write(4'h0, 8'h0A);
    expect_reg(4'h0, 8'hFF, 8'h02, "restart reads back 0");

    // Normal lock, then the same band forced
    wait_locked(LOCK_BOUND, "first lock", ok, cycles);
    band_found = band;
    repeat (40) @(negedge ref_in);
    expect_reg(4'h4, 8'hFF, 8'd32, "COUNT of a watch window");
    reg_write(4'h1, {3'b000, band_found});
    reg_write(4'h0, 8'h0E);
    searched = 1'b0;
    cycles = 0;
    while (locked !== 1'b1 || cycles < 8) begin
      @(negedge ref_in);
      #1;
      cycles++;
      if (state_seen == S_SEARCH_COUNT || state_seen == S_SEARCH_SETTLE) searched = 1'b1;
      if (cycles >= LOCK_BOUND) break;
    end
    check(!searched, "band search ran with the override enabled");
    check(locked === 1'b1 && band == band_found, $sformatf("override: band %0d, locked %b", band, locked));

    // Forced band that cannot reach
    reg_write(4'h1, 8'h00);
    reg_write(4'h0, 8'h0E);
    cycles = 0;
    while (cal_failed !== 1'b1 && cycles < LOCK_BOUND) begin @(negedge ref_in); cycles++; end
    check(cal_failed === 1'b1 && band == 5'd0 && !en_fll && !en_ss, "forced band 0 did not fail with band 0 held");
    check(cycles < 113 + 278 + 20, $sformatf("forced band retried: %0d cycles to the failure", cycles));

    // Override off and restart
    reg_write(4'h0, 8'h0A);
    wait_locked(LOCK_BOUND, "restart after a failed calibration", ok, cycles);
    check(!cal_failed, "cal_failed kept after a successful restart");
    expect_reg(4'h0, 8'hFF, 8'h02, "CONTROL after the restarts");
    end_case();
  endtask

  // CASES
  initial begin
    // Reset falls before the first reference edge. Otherwise Icarus lets a flop without reset leave X through
    // its clocked branch on an unknown reset, and the reset test would miss it.
    #1 rst_n = 1'b0;
    invariants = 1'b1;
    cold_start_case(6, 0);
    cold_start_case(6, 3);
    cold_start_case(6, 6);
    cold_start_case(7, 1);
    cold_start_case(7, 4);
    cold_start_case(7, 7);
    cold_start_case(8, 2);
    cold_start_case(8, 5);
    cold_start_case(8, 0);
    band_short_case();
    no_band_case("no_band_too_slow", -0.60, 5'd31);
    no_band_case("no_band_too_fast", 1.50, 5'd0);
    reference_stop_case();
    reference_gap_case();
    reference_search_case();
    fire_case();
    loss_of_lock_case();
    ratio_case();
    register_case();
    finish_bench();
  end

endmodule
