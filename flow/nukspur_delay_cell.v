// Kit cells that stand in for one stage of the lock detector's delay lines in synthesis.
module nukspur_delay_cell #(
  parameter integer DELAY_PS = 125   // 121 ps at tt_025C_1v80 for the pair below
) (
  input  a,
  output y
);

  wire inverted;

  sky130_fd_sc_hd__clkinv_1 u_invert (
    .A (a),
    .Y (inverted)
  );

  sky130_fd_sc_hd__clkbuf_1 u_hold (
    .A (inverted),
    .X (y)
  );

endmodule
