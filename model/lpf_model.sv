`timescale 1ns/1fs
// Loop filter: R in series with C1, C2 across, both returned to vreg, and the preset to a share of vreg.

module lpf_model #(
  parameter real r_ohm        = 12.0e3,
  parameter real c1_f         = 40.35e-12,
  parameter real c2_f         = 1.45e-12,
  parameter real preset_ratio = 0.4618,
  parameter real preset_r_ohm = 7.4e3,    // divider Thevenin resistance
  parameter real step_s       = 1e-9
) (
  input  real  i_in,                      // into vctrl
  input  real  vreg,
  input  logic preset,
  output real  vctrl
);

  real u1, u2;                            // C1 and C2, node minus vreg
  real i_held, t_last;

  initial begin
    u1 = 0.0;
    u2 = 0.0;
    i_held = 0.0;
    t_last = 0.0;
    vctrl = 0.0;
  end

  // EXACT STEP
  // Over a step with constant current the total charge grows linearly and the voltage across R relaxes to
  // i R C1 / (C1 + C2) with tau = R C1 C2 / (C1 + C2). Under preset, C1 charges through R and the divider.
  task automatic advance;
    real dt, q, d, d_inf, tau, target;
    dt = $realtime * 1.0e-9 - t_last;
    t_last = $realtime * 1.0e-9;
    if (dt > 0.0) begin
      if (preset === 1'b1) begin
        target = (preset_ratio - 1.0) * vreg;
        u1 = target + (u1 - target) * $exp(-dt / ((r_ohm + preset_r_ohm) * c1_f));
        u2 = u1 + (target - u1) * r_ohm / (r_ohm + preset_r_ohm);
      end else begin
        q = c1_f * u1 + c2_f * u2 + i_held * dt;
        d_inf = i_held * r_ohm * c1_f / (c1_f + c2_f);
        tau = r_ohm * c1_f * c2_f / (c1_f + c2_f);
        d = d_inf + (u2 - u1 - d_inf) * $exp(-dt / tau);
        u1 = (q - c2_f * d) / (c1_f + c2_f);
        u2 = u1 + d;
      end
    end

    // The pumps lose their current at the rails, so vctrl stays between vss and vreg.
    if (u1 > 0.0) u1 = 0.0;
    if (u1 < -vreg) u1 = -vreg;
    if (u2 > 0.0) u2 = 0.0;
    if (u2 < -vreg) u2 = -vreg;
    vctrl = vreg + u2;
  endtask

  always @(i_in or preset or vreg) begin
    advance();
    i_held = i_in;
  end

  always begin
    #(step_s * 1.0e9);
    advance();
  end

endmodule
