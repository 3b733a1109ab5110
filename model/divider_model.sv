`timescale 1ns/1fs
// Divider: TSPC 2/3 prescaler and program and swallow counter, N = 2 P + S.

module prescaler_model (
  input  logic ck,
  input  logic mc,
  output logic out
);

  int count = 0;
  int modulus = 2;

  initial out = 1'b0;

  // The modulus is taken one ck cycle after out rises, once the counter has settled mc.
  always @(posedge ck) begin
    if (count == 1) modulus = mc ? 3 : 2;
    if (count + 1 >= modulus) begin
      count = 0;
      out <= 1'b1;
    end else begin
      count = count + 1;
      out <= 1'b0;
    end
  end

endmodule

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
