`timescale 1ns/1fs
// TSPC prescaler: divide by 2, or by 3 while mc is high.

module prescaler_model (
  input  logic ck,
  input  logic mc,
  output logic out
);

  int count = 0;
  int modulus = 2;

  initial out = 1'b0;

  // The modulus is taken two ck cycles after out rises, once the counter has settled mc.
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
