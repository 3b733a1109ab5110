`timescale 1ns/1fs
// Phase-frequency detector: two resettable flip-flops with a delayed reset.

module pfd_model #(
  parameter real reset_s = 527.5e-12   // both outputs high at zero skew
) (
  input  logic ref_clk,
  input  logic div,
  output logic up,
  output logic dn
);

  logic clear = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge ref_clk or posedge clear)
    if (clear) up <= 1'b0;
    else       up <= 1'b1;

  always @(posedge div or posedge clear)
    if (clear) dn <= 1'b0;
    else       dn <= 1'b1;

  always @(up or dn) clear <= #(reset_s * 1.0e9) (up & dn);

endmodule
