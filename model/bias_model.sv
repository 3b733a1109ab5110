`timescale 1ns/1fs
// Bias: the currents are present a start-up time after enable.

module bias_model #(
  parameter real start_s = 14e-9
) (
  input  logic en,
  output logic ok
);

  assign #(start_s * 1.0e9) ok = en;

endmodule
