// Two-flop synchroniser into one clock domain.
module pll_sync #(
  parameter int WIDTH = 1,
  parameter bit FALLING = 1'b0              // sample on the falling edge of clk
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage1;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) {q, stage1} <= '0;
      else        {q, stage1} <= {stage1, d};
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) {q, stage1} <= '0;
      else        {q, stage1} <= {stage1, d};
  end

endmodule
