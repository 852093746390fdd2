// Level synchroniser into the clock domain of clk.
module nukspur_sync #(
  parameter int STAGES = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [STAGES-1:0] chain;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) chain <= '0;
    else        chain <= {chain[STAGES-2:0], d};

  assign q = chain[STAGES-1];

endmodule
