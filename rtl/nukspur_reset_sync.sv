// Reset that asserts at once and releases on the second edge of clk.
module nukspur_reset_sync #(
  parameter bit FALLING = 1'b0   // clocked on the falling edge of clk
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] chain;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) chain <= '0;
      else        chain <= {chain[0], 1'b1};
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) chain <= '0;
      else        chain <= {chain[0], 1'b1};
  end

  assign rst_sync_n = chain[1];

endmodule
