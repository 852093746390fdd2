// Non-inverting delay line of an even number of cells.
module nukspur_delay #(
  parameter int STAGES   = 8,
  parameter int STAGE_PS = 125
) (
  input  logic a,
  output logic y
);

  logic [STAGES:0] tap;

  assign tap[0] = a;

  for (genvar i = 0; i < STAGES; i++) begin : g_stage
    nukspur_delay_cell #(
      .DELAY_PS (STAGE_PS)
    ) u_cell (
      .a (tap[i]),
      .y (tap[i+1])
    );
  end

  assign y = tap[STAGES];

endmodule
