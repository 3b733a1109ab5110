`timescale 1ns/1fs
// Sub-sampling detector: the held ck0 minus ck180 at the reference's rising edge.

module sspd_model #(
  parameter real kpd_v_per_rad = 1.27,
  parameter real carry         = 0.27   // share of the last held value left on vs, 8 fF against 22 fF
) (
  input  logic ref_clk,
  input  real  phase_t0_s,
  input  real  phase_c0,
  input  real  freq_hz,
  output real  vs,                 // vs_p - vs_n
  output real  error_rad           // positive when the ring leads
);

  localparam real PI = 3.14159265358979;

  real cycles;

  initial begin
    vs = 0.0;
    error_rad = 0.0;
  end

  // The held difference is linear near the rising crossing and folds back past a quarter period, because
  // the sampled phases are triangles between their crossings.
  function automatic real held_v(input real theta);
    if (theta > PI / 2.0) return kpd_v_per_rad * (PI - theta);
    if (theta < -PI / 2.0) return kpd_v_per_rad * (-PI - theta);
    return kpd_v_per_rad * theta;
  endfunction

  // The transfer switch shares the new sample with the charge left on vs, a first-order pole per cycle.
  always @(posedge ref_clk) begin
    cycles = phase_c0 + freq_hz * ($realtime * 1.0e-9 - phase_t0_s);
    error_rad = 2.0 * PI * (cycles - $floor(cycles + 0.5));
    vs = carry * vs + (1.0 - carry) * held_v(error_rad);
  end

endmodule
