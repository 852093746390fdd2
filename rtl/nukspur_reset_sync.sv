// Reset that asserts at once and releases on the second edge of clk.
module nukspur_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic [1:0] chain;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) chain <= '0;
    else        chain <= {chain[0], 1'b1};

  assign rst_sync_n = chain[1];

endmodule
