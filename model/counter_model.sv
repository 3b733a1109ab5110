`timescale 1ns/1fs
// Program and swallow counter: P = 3 prescaler cycles, S of them divided by 3, so N = 2 P + S.

module counter_model #(
  parameter int  p_count = 3,
  parameter real delay_s = 487e-12   // ck rising to div rising
) (
  input  logic       ck,
  input  logic [1:0] s,
  input  real        extra_delay_s,
  output logic       mc,
  output logic       div
);

  int state = 0;
  logic div_int = 1'b0;

  initial begin
    mc = 1'b0;
    div = 1'b0;
  end

  always @(posedge ck) begin
    state = (state + 1) % p_count;
    div_int = (state == 0);
    mc <= state < int'(s);
    div <= #((delay_s + extra_delay_s) * 1.0e9) div_int;
  end

endmodule
