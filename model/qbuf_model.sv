`timescale 1ns/1fs
// Quadrature buffer: no part in the loop's timing, so a pass-through.

module qbuf_model (
  input  logic in,
  output logic out,
  output logic aux
);

  assign out = in;
  assign aux = in;

endmodule
