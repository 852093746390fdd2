// Level synchroniser into the clock domain of clk.
module nukspur_sync #(
  parameter int STAGES  = 2,
  parameter bit FALLING = 1'b0   // clocked on the falling edge of clk
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [STAGES-1:0] chain;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n) chain <= '0;
      else        chain <= {chain[STAGES-2:0], d};
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) chain <= '0;
      else        chain <= {chain[STAGES-2:0], d};
  end

  assign q = chain[STAGES-1];

endmodule
