`timescale 1ns/1fs
// Bauquad loop: the block models joined as in the top netlist.

module bauquad_model #(
  parameter real ring_temp_per_c    = -0.00165,
  parameter real ring_vreg_hz_per_v = 724.8e6,
  parameter real ring_vreg_nom      = 1.199,
  parameter real temp_nom           = 27.0,
  parameter real vdda_nom           = 1.5,
  parameter real kpd_v_per_rad      = 1.27,
  parameter real sspd_carry         = 0.27,
  parameter real gm_s               = 9.53e-6,
  parameter real sscp_linear_v      = 0.4,
  parameter real r_ohm              = 12.0e3,
  parameter real c1_f               = 40.35e-12,
  parameter real c2_f               = 1.45e-12,
  parameter real preset_ratio       = 0.4618,
  parameter real helper_a           = 43.7e-6,
  parameter real dead_zone_up_s     = 2.10e-9,
  parameter real dead_zone_dn_s     = 2.20e-9,
  parameter real pfd_reset_s        = 527.5e-12,
  parameter real vreg_v             = 1.200,
  parameter real ldo_settle_s       = 0.99e-6,
  parameter real band_step_mv       = 30.0,
  parameter real ldo_recover_s      = 1.0e-6,
  parameter real vreg_temp_v_per_c  = 0.0,
  parameter real vreg_vdda_v_per_v  = 0.8,
  parameter real div_delay_s        = 487e-12
) (
  input  logic       ref_in,
  input  logic       en_bias, en_ldo, fast,
  input  logic [4:0] band,
  input  logic [1:0] s,
  input  logic       preset, en_ss, en_fll, dz,
  output logic       div, fire, ck0, ck90, pul,
  input  real        temp_c,          // operating point
  input  real        vdda,
  input  real        div_skew_s,      // added to the ring-to-div delay
  input  real        ring_shift,      // fractional ring offset, 0 nominal
  output real        vctrl, vreg, ring_hz,
  output real        phase_err_rad,   // at the last reference edge, positive when the ring leads
  output real        ipump_a          // total pump current into vctrl
);

  logic bias_ok, ref_clk, up, dn, mc, prescaled;
  logic out0, aux0, out90, aux90;
  real  vreg_target, phase_t0_s, phase_c0, vs, i_ss, i_fll;

  bias_model bias (.en(en_bias), .ok(bias_ok));

  ldo_model #(
    .vreg_v(vreg_v), .settle_s(ldo_settle_s), .band_step_mv(band_step_mv), .recover_s(ldo_recover_s),
    .vreg_temp_v_per_c(vreg_temp_v_per_c), .vreg_vdda_v_per_v(vreg_vdda_v_per_v),
    .vdda_nom(vdda_nom), .temp_nom(temp_nom)
  ) ldo (
    .en(en_ldo && bias_ok), .fast(fast), .band(band), .vdda(vdda), .temp_c(temp_c),
    .vreg(vreg), .target_v(vreg_target)
  );

  vco_ring_model #(
    .temp_per_c(ring_temp_per_c), .vreg_hz_per_v(ring_vreg_hz_per_v), .vreg_nom(ring_vreg_nom),
    .temp_nom(temp_nom)
  ) ring (
    .vreg(vreg), .vctrl(vctrl), .temp_c(temp_c), .shift(ring_shift), .band(band),
    .ck0(ck0), .ck90(ck90), .freq_hz(ring_hz), .phase_t0_s(phase_t0_s), .phase_c0(phase_c0)
  );

  qbuf_model buf0 (.in(ck0), .out(out0), .aux(aux0));
  qbuf_model buf90 (.in(ck90), .out(out90), .aux(aux90));

  pulser_model pulser (.ref_in(ref_in), .ck90(aux90), .en(en_ss), .ref_clk(ref_clk), .pul(pul));

  sspd_model #(.kpd_v_per_rad(kpd_v_per_rad), .carry(sspd_carry)) sampler (
    .ref_clk(ref_clk), .phase_t0_s(phase_t0_s), .phase_c0(phase_c0), .freq_hz(ring_hz),
    .vs(vs), .error_rad(phase_err_rad)
  );

  sscp_model #(.gm_s(gm_s), .linear_v(sscp_linear_v)) pump (
    .vs(vs), .pul(pul), .en(en_ss), .i_out(i_ss)
  );

  prescaler_model prescaler (.ck(aux0), .mc(mc), .out(prescaled));

  counter_model #(.delay_s(div_delay_s)) counter (
    .ck(prescaled), .s(s), .extra_delay_s(div_skew_s), .mc(mc), .div(div)
  );

  pfd_model #(.reset_s(pfd_reset_s)) pfd (.ref_clk(ref_clk), .div(div), .up(up), .dn(dn));

  dzpump_model #(
    .current_a(helper_a), .window_up_s(dead_zone_up_s), .window_dn_s(dead_zone_dn_s), .reset_s(pfd_reset_s)
  ) helper (
    .up(up), .dn(dn), .en(en_fll), .dz(dz), .i_out(i_fll), .fire(fire)
  );

  assign ipump_a = i_ss + i_fll;

  lpf_model #(.r_ohm(r_ohm), .c1_f(c1_f), .c2_f(c2_f), .preset_ratio(preset_ratio)) filter (
    .i_in(ipump_a), .vreg(vreg), .preset(preset), .vctrl(vctrl)
  );

endmodule
