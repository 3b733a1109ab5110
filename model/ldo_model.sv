`timescale 1ns/1fs
// Regulator: start-up with fast start, rail and temperature terms, droop and recovery on a band step.

module ldo_model #(
  parameter real vreg_v            = 1.200,
  parameter real settle_s          = 0.99e-6,  // enable to within 2%, with fast start
  parameter real band_step_mv      = 30.0,     // droop for an 8-code band step
  parameter real recover_s         = 1.0e-6,   // band step to within 1 mV
  parameter real vreg_temp_v_per_c = 0.0,
  parameter real vreg_vdda_v_per_v = 0.8,
  parameter real vdda_nom          = 1.5,
  parameter real temp_nom          = 27.0,
  parameter real ref_filter_s      = 12e-6,    // reference filter, 1 Mohm and 12 pF
  parameter real step_s            = 1e-9
) (
  input  logic       en,
  input  logic       fast,
  input  logic [4:0] band,
  input  real        vdda,
  input  real        temp_c,
  output real        vreg,
  output real        target_v                  // where vreg settles
);

  real vref, vloop, droop, dt, t_last, now_s;
  real tau_loop, tau_recover;
  logic [4:0] band_last;

  // The reference divider is always powered, so its filter starts charged.
  initial begin
    tau_loop = settle_s / $ln(50.0);
    tau_recover = recover_s / $ln((band_step_mv > 1.0) ? band_step_mv : 2.0);
    vloop = 0.0;
    droop = 0.0;
    vreg = 0.0;
    t_last = 0.0;
    #0;
    target_v = vreg_v + vreg_vdda_v_per_v * (vdda - vdda_nom) + vreg_temp_v_per_c * (temp_c - temp_nom);
    vref = target_v;
    band_last = band;
  end

  // BAND STEP
  // A step up draws more ring current, so vreg droops, and a step down lifts it.
  always @(band) begin
    if (en && !$isunknown(band) && !$isunknown(band_last))
      droop = droop - 1.0e-3 * band_step_mv * (real'(int'(band)) - real'(int'(band_last))) / 8.0;
    band_last = band;
  end

  // SETTLING
  always begin
    #(step_s * 1.0e9);
    now_s = $realtime * 1.0e-9;
    dt = now_s - t_last;
    t_last = now_s;
    target_v = vreg_v + vreg_vdda_v_per_v * (vdda - vdda_nom) + vreg_temp_v_per_c * (temp_c - temp_nom);
    if (fast) vref = target_v;
    else      vref = vref + (target_v - vref) * (1.0 - $exp(-dt / ref_filter_s));
    if (en) vloop = vloop + (vref - vloop) * (1.0 - $exp(-dt / tau_loop));
    else    vloop = vloop * $exp(-dt / tau_loop);
    droop = droop * $exp(-dt / tau_recover);
    if ((vloop + droop - vreg) > 1.0e-7 || (vreg - vloop - droop) > 1.0e-7) vreg = vloop + droop;
  end

endmodule
