`timescale 1ns/1fs
// Pulser: reference buffer and the pump window of one ring period, timed by ck90.

module pulser_model (
  input  logic ref_in,
  input  logic ck90,
  input  logic en,
  output logic ref_clk,
  output logic pul
);

  logic first = 1'b0;
  logic second = 1'b0;

  assign ref_clk = ref_in;

  always @(posedge ck90 or negedge en)
    if (!en) begin
      first <= 1'b0;
      second <= 1'b0;
    end else begin
      first <= ref_clk;
      second <= first;
    end

  assign pul = first & ~second;

endmodule
