`timescale 1ns/1fs
// Sub-sampling transconductor: gm times the held value while pul is high.

module sscp_model #(
  parameter real gm_s     = 9.53e-6,
  parameter real linear_v = 0.4         // input beyond this is clipped
) (
  input  real  vs,
  input  logic pul,
  input  logic en,
  output real  i_out                    // into vctrl
);

  real v_in;

  always @* begin
    v_in = (vs > linear_v) ? linear_v : ((vs < -linear_v) ? -linear_v : vs);
    i_out = (en && pul) ? gm_s * v_in : 0.0;
  end

endmodule
