// One inverting stage of the lock detector's delay lines.
module nukspur_delay_cell #(
  parameter int DELAY_PS = 125   // simulation only, in the bench's time unit of 1 ps
) (
  input  logic a,
  output logic y
);

  // Synthesis must read this module as a black box (read_slang --blackboxed-module), and the
  // flow places a kit delay cell of the same delay in each instance. Read as logic, the
  // stages would collapse into one inverter and the phase window would close.
`ifdef SYNTHESIS
  assign y = ~a;
`else
  assign #(DELAY_PS) y = ~a;
`endif

endmodule
