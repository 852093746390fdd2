// Logic wrapper plus a counting stand-in for the 2/3 chain, for the loop's settling run.
`timescale 1ps / 1ps

module standin_top (digital_in, digital_out);

  input  wire [3:0]  digital_in;   // ck_ref, ck_in, rst_n, ck_fb as the loop sees it (first node is bit 3)
  output wire [11:0] digital_out;  // ck_fb, mod[3:0], dac[6:0]

  wire       ck_ref  = digital_in[3];
  wire       ck_in   = digital_in[2];
  wire       rst_n   = digital_in[1];
  // The logic is clocked by the feedback edge that reaches the loop, as on transistors, not by the stand-in's
  // launch, which comes the placement earlier (about 0.7 ns). Clocked at the launch, the MASH's falling-edge
  // flops met ck_ref's rise in another order at ss, and the two runs took different ratios from the first cycle.
  wire       loop_fb = digital_in[0];
  wire [3:0] mod;
  wire [6:0] dac;
  reg        ck_fb;
  reg  [5:0] cycles;
  reg  [5:0] period;
  integer    high_cycles;
  real       high_ps;
  integer    counts_file;
  integer    edges_file;
  integer    listed;
  real       next_listed;
  real       log_offset;
  reg [1023:0] edges_name;

  // EDGES OF THE TRANSISTOR CHAIN
  // Until its list runs out, the stand-in launches a feedback edge on the first ck_in edge at or after each
  // listed time, so that the logic sees as many feedback edges as on transistors, however irregular the start.
  // From the last listed edge on it counts 16 + mod periods of ck_in, with mod taken at the launching edge.
  initial begin
    ck_fb  = 1'b0;
    cycles = 6'd0;
    period = 6'd23;
    if (!$value$plusargs("fb_high=%d", high_cycles)) high_cycles = 2;
    // A pulse width in ps, where given, takes the place of the count of divider-input periods.
    if (!$value$plusargs("fb_high_ps=%f", high_ps)) high_ps = 0.0;
    if (!$value$plusargs("log_offset_ps=%f", log_offset)) log_offset = 0.0;
    counts_file = $fopen("chain_counts.txt", "w");
    edges_file = 0;
    next_listed = -1.0;
    if ($value$plusargs("fb_edges=%s", edges_name)) begin
      edges_file = $fopen(edges_name, "r");
      if (edges_file == 0) $fatal(1, "standin_top: cannot open the listed feedback edges");
      read_listed();
    end
  end

  task read_listed;
    begin
      listed = $fscanf(edges_file, "%f\n", next_listed);
      if (listed != 1) next_listed = -1.0;
    end
  endtask

  task launch;
    begin
      ck_fb  <= 1'b1;
      if (high_ps > 0.0) ck_fb <= #(high_ps) 1'b0;
      period <= 6'd16 + {2'b0, mod};
      cycles <= 6'd0;
      // Each line holds the time of a feedback edge as the loop sees it and the ck_in periods it ends.
      $fwrite(counts_file, "%.6e %0d\n", ($realtime + log_offset) * 1.0e-12, cycles + 6'd1);
    end
  endtask

  // CHAIN STAND-IN
  always @(posedge ck_in) begin
    if (next_listed >= 0.0) begin
      cycles <= cycles + 6'd1;
      if ($realtime >= next_listed) begin
        launch();
        read_listed();
      end else if (high_ps <= 0.0 && cycles + 6'd1 == high_cycles) ck_fb <= 1'b0;
    end else if (cycles + 6'd1 >= period) begin
      launch();
    end else begin
      cycles <= cycles + 6'd1;
      if (high_ps <= 0.0 && cycles + 6'd1 == high_cycles) ck_fb <= 1'b0;
    end
  end

  nukspur_logic_cosim u_logic (
    .digital_in  ({ck_ref, loop_fb, rst_n}),
    .digital_out ({mod, dac})
  );

  assign digital_out = {ck_fb, mod, dac};

endmodule
