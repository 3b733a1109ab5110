`timescale 1ns/1fs
// Cold start and drift of pll_ctrl around the loop model.

`ifndef BQ_PARAMS
`define BQ_PARAMS .temp_nom(27.0)
`endif

module tb_coldstart;

  localparam real REF_PERIOD_NS = 1.0e3 / 75.0;

  // RUN SETTINGS
  int  ratio = 8;
  int  phase = 0;                 // reference phase in eighths of its period
  int  drift = 0;
  int  bound_cycles = 3000;       // reference cycles from reset
  int  hold_cycles = 256;         // after lock, before and after a drift
  real temp_start = 27.0, temp_end = 27.0;
  real vdda_start = 1.5, vdda_end = 1.5;
  real skew_start_ns = 0.0, skew_end_ns = 0.0;
  real drift_us = 10.0;
  int  ref_stop_cycles = 0;       // reference held low after lock

  logic       ref_in = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_we = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic       en_bias, en_ldo, fast, preset, en_ss, en_fll, dz;
  logic [4:0] band;
  logic [1:0] s;
  logic       locked, lost_ref, cal_failed;
  logic       div, fire, ck0, ck90, pul;
  real        temp_c, vdda, skew_s, vctrl, vreg, ring_hz, phase_err_rad, ipump_a;
  int         failures, checks;

  pll_ctrl ctrl (
    .ref_clk(ref_in), .rst_n(rst_n), .div_clk(div), .fire(fire),
    .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .en_bias(en_bias), .en_ldo(en_ldo), .fast(fast), .band(band), .s(s),
    .preset(preset), .en_ss(en_ss), .en_fll(en_fll), .dz(dz),
    .locked(locked), .lost_ref(lost_ref), .cal_failed(cal_failed)
  );

  bauquad_model #(`BQ_PARAMS) model (
    .ref_in(ref_in), .en_bias(en_bias), .en_ldo(en_ldo), .fast(fast), .band(band), .s(s),
    .preset(preset), .en_ss(en_ss), .en_fll(en_fll), .dz(dz),
    .div(div), .fire(fire), .ck0(ck0), .ck90(ck90), .pul(pul),
    .temp_c(temp_c), .vdda(vdda), .div_skew_s(skew_s), .ring_shift(0.0),
    .vctrl(vctrl), .vreg(vreg), .ring_hz(ring_hz), .phase_err_rad(phase_err_rad), .ipump_a(ipump_a)
  );

  bauquad_checks assertions (
    .ref_in(ref_in), .div(div), .band(band), .locked(locked), .en_ss(en_ss), .en_fll(en_fll),
    .vctrl(vctrl), .vreg(vreg), .vreg_target(model.vreg_target), .failures(failures), .checks(checks)
  );

  // REFERENCE
  // Edges are placed on absolute times so that no rounding accumulates over thousands of cycles.
  real ref_start_ns;
  longint edge_index = 0;
  logic ref_level = 1'b0, ref_gate = 1'b1;
  initial begin
    #0;
    ref_start_ns = 20.0 + phase * REF_PERIOD_NS / 8.0;
    #(ref_start_ns);
    forever begin
      ref_level = ~ref_level;
      ref_in = ref_level & ref_gate;
      edge_index++;
      #(ref_start_ns + edge_index * REF_PERIOD_NS / 2.0 - $realtime);
    end
  end

  // LOCK MONITOR
  // After lock every reference cycle, counted between falling edges, holds exactly one divider edge.
  logic watching = 1'b0;
  int   div_in_cycle = 0, count_errors = 0, fire_pulses = 0, lock_drops = 0;
  real  vctrl_min = 10.0, vctrl_max = -10.0;

  // The operating point at the first fault tells how far a drift can go.
  logic fault_seen = 1'b0;
  real  fault_temp_c = 0.0, fault_vdda_v = 0.0, fault_skew_ns = 0.0;
  task automatic fault;
    if (!fault_seen) begin
      fault_seen = 1'b1;
      fault_temp_c = temp_c;
      fault_vdda_v = vdda;
      fault_skew_ns = skew_s * 1.0e9;
    end
  endtask

  always @(posedge div) div_in_cycle++;
  always @(negedge ref_in) begin
    if (watching && div_in_cycle != 1) begin
      count_errors++;
      fault();
    end
    div_in_cycle = 0;
  end
  always @(posedge fire) if (watching) begin
    fire_pulses++;
    fault();
  end
  always @(negedge locked) if (watching) begin
    lock_drops++;
    fault();
  end
  always @(posedge ref_in) if (watching) begin
    if (vctrl < vctrl_min) vctrl_min = vctrl;
    if (vctrl > vctrl_max) vctrl_max = vctrl;
    if (vctrl < 0.30 || vctrl > 0.80) fault();
  end

  // Skew of div after ref, taken within half a reference period
  real t_ref_rise = 0.0, skew_ns, skew_min_ns = 1.0e3, skew_max_ns = -1.0e3;
  always @(posedge ref_in) t_ref_rise = $realtime;
  always @(posedge div) if (watching) begin
    skew_ns = $realtime - t_ref_rise;
    if (skew_ns > REF_PERIOD_NS / 2.0) skew_ns = skew_ns - REF_PERIOD_NS;
    if (skew_ns < skew_min_ns) skew_min_ns = skew_ns;
    if (skew_ns > skew_max_ns) skew_max_ns = skew_ns;
  end

  // SEQUENCE
  real t_release_ns, lock_time_us;
  real vctrl_stop = 0.0, stop_move_mv = 0.0, t_return_ns, relock_us = 0.0;
  logic lost_ref_seen = 1'b0, relocked = 1'b0;
  int  cycles, holds;

  task automatic ramp(input real start, input real stop, input real fraction, output real value);
    value = start + (stop - start) * fraction;
  endtask

  initial begin
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("phase=%d", phase));
    void'($value$plusargs("drift=%d", drift));
    void'($value$plusargs("bound_cycles=%d", bound_cycles));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("temp_start=%f", temp_start));
    void'($value$plusargs("temp_end=%f", temp_end));
    void'($value$plusargs("vdda_start=%f", vdda_start));
    void'($value$plusargs("vdda_end=%f", vdda_end));
    void'($value$plusargs("skew_start_ns=%f", skew_start_ns));
    void'($value$plusargs("skew_end_ns=%f", skew_end_ns));
    void'($value$plusargs("drift_us=%f", drift_us));
    void'($value$plusargs("ref_stop_cycles=%d", ref_stop_cycles));
    temp_c = temp_start;
    vdda = vdda_start;
    skew_s = skew_start_ns * 1.0e-9;

    // A falling edge of rst_n, so that the asynchronous reset acts at once
    #1 rst_n = 1'b0;
    #99 rst_n = 1'b1;
    t_release_ns = $realtime;

    // Divide ratio
    if (ratio != 8) begin
      @(posedge ref_in);
      reg_addr = 4'h0;
      reg_wdata = 8'(ratio - 6);
      reg_we = 1'b1;
      @(posedge ref_in);
      reg_we = 1'b0;
    end

    // Cold start
    cycles = 0;
    while (locked !== 1'b1 && cycles < bound_cycles) begin
      @(posedge ref_in);
      cycles++;
    end
    lock_time_us = (locked === 1'b1) ? ($realtime - t_release_ns) * 1.0e-3 : bound_cycles * REF_PERIOD_NS * 1.0e-3;
    watching = (locked === 1'b1);

    repeat (hold_cycles) @(posedge ref_in);

    // Drift of the operating point
    if (drift != 0 && watching) begin
      for (int k = 1; k <= int'(drift_us * 100.0); k++) begin
        #10;
        ramp(temp_start, temp_end, k / (drift_us * 100.0), temp_c);
        ramp(vdda_start, vdda_end, k / (drift_us * 100.0), vdda);
        ramp(skew_start_ns * 1.0e-9, skew_end_ns * 1.0e-9, k / (drift_us * 100.0), skew_s);
      end
      repeat (hold_cycles) @(posedge ref_in);
    end

    // Loss of reference
    if (ref_stop_cycles > 0 && watching) begin
      watching = 1'b0;
      @(negedge ref_in);
      ref_gate = 1'b0;
      vctrl_stop = vctrl;
      #(ref_stop_cycles * REF_PERIOD_NS);
      stop_move_mv = (vctrl - vctrl_stop) * 1.0e3;
      lost_ref_seen = lost_ref;
      ref_gate = 1'b1;
      t_return_ns = $realtime;
      cycles = 0;
      while (locked !== 1'b1 && cycles < bound_cycles) begin
        @(posedge ref_in);
        cycles++;
      end
      relock_us = ($realtime - t_return_ns) * 1.0e-3;
      relocked = (locked === 1'b1);
      repeat (hold_cycles) @(posedge ref_in);
      watching = relocked;
    end

    holds = watching && count_errors == 0 && fire_pulses == 0 && lock_drops == 0 && locked === 1'b1
            && vctrl_min >= 0.30 && vctrl_max <= 0.80;
    $display("RESULT ratio=%0d phase=%0d drift=%0d locked=%0d lock_time_us=%.4f band=%0d vctrl_v=%.4f ring_mhz=%.3f cal_failed=%0b holds=%0d count_errors=%0d fire_pulses=%0d lock_drops=%0d vctrl_min_v=%.4f vctrl_max_v=%.4f skew_min_ns=%.4f skew_max_ns=%.4f fault_seen=%0d fault_temp_c=%.2f fault_vdda_v=%.4f fault_skew_ns=%.4f stop_move_mv=%.3f lost_ref_seen=%0d relocked=%0d relock_us=%.4f assertions=%0d checks=%0d",
             ratio, phase, drift, watching, lock_time_us, band, vctrl, ring_hz * 1.0e-6, cal_failed, holds,
             count_errors, fire_pulses, lock_drops, watching ? vctrl_min : 0.0, watching ? vctrl_max : 0.0,
             watching ? skew_min_ns : 0.0, watching ? skew_max_ns : 0.0,
             fault_seen, fault_temp_c, fault_vdda_v, fault_skew_ns, stop_move_mv, lost_ref_seen, relocked, relock_us,
             failures, checks);
    assertions.summary();
    $finish;
  end

endmodule
