`timescale 1ns/1fs
// Loop assertions around pll_ctrl and the model, each failure counted and printed.

module bauquad_checks #(
  parameter real vctrl_low_v  = 0.30,
  parameter real vctrl_high_v = 0.80,
  parameter real settle_s     = 200e-9,   // band change to the next count window
  parameter real recovered_v  = 1.0e-3,
  parameter int  lost_cycles  = 4,        // divider cycles after the last reference edge
  parameter int  print_limit  = 20
) (
  input  logic       ref_in,
  input  logic       div,
  input  logic [4:0] band,
  input  logic       locked,
  input  logic       en_ss,
  input  logic       en_fll,
  input  real        vctrl,
  input  real        vreg,
  input  real        vreg_target,
  output int         failures,
  output int         checks
);

  int failures_by_kind [4];
  string kind_name [4] = '{"pumps_off_without_reference", "band_change_while_locked", "vctrl_outside_window",
                           "regulator_not_recovered"};

  initial begin
    failures = 0;
    checks = 0;
    foreach (failures_by_kind[k]) failures_by_kind[k] = 0;
  end

  task automatic check(input int kind, input logic ok, input real value);
    checks++;
    if (!ok) begin
      failures++;
      failures_by_kind[kind]++;
      if (failures <= print_limit)
        $display("ASSERT %s t_us=%.4f value=%g", kind_name[kind], $realtime * 1.0e-3, value);
    end
  endtask

  // PUMPS OFF WITHOUT REFERENCE
  int div_since_ref = 0;
  always @(posedge ref_in) div_since_ref = 0;
  always @(posedge div) begin
    div_since_ref++;
    if (div_since_ref > lost_cycles) check(0, !en_ss && !en_fll, div_since_ref);
  end

  // BAND FIXED WHILE LOCKED
  // locked is read 1 ps back, so a band change on the edge that drops lock is not counted.
  logic locked_before = 1'b0;
  always @(locked) locked_before <= #0.001 locked;
  always @(band) if (locked_before === 1'b1 && locked === 1'b1) check(1, 1'b0, real'(band));

  // TUNING WINDOW AFTER LOCK
  always @(posedge ref_in) if (locked === 1'b1) check(2, vctrl >= vctrl_low_v && vctrl <= vctrl_high_v, vctrl);

  // REGULATOR RECOVERED BEFORE COUNTING
  logic [4:0] band_before = 5'bx;
  always @(band) begin
    if (!$isunknown(band_before))
      fork
        begin
          #(settle_s * 1.0e9);
          check(3, (vreg - vreg_target) <= recovered_v && (vreg_target - vreg) <= recovered_v,
                vreg - vreg_target);
        end
      join_none
    band_before = band;
  end

  task automatic summary;
    foreach (failures_by_kind[k]) $display("ASSERTIONS %s = %0d", kind_name[k], failures_by_kind[k]);
  endtask

endmodule
