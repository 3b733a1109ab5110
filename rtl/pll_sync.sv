// Two-flop synchroniser into one clock domain.
module pll_sync #(
  parameter int WIDTH = 1,
  parameter bit FIRST_FALLING = 1'b0,       // first flop on the falling edge of clk
  parameter bit SECOND_FALLING = 1'b0       // second flop on the falling edge of clk
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] stage1;

  // FIRST FLOP
  if (FIRST_FALLING) begin : g_first_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) stage1 <= '0;
      else        stage1 <= d;
  end else begin : g_first_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) stage1 <= '0;
      else        stage1 <= d;
  end

  // SECOND FLOP
  if (SECOND_FALLING) begin : g_second_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) q <= '0;
      else        q <= stage1;
  end else begin : g_second_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) q <= '0;
      else        q <= stage1;
  end

endmodule
