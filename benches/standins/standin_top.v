// Logic wrapper plus a counting stand-in for the 2/3 chain, for loops closed before the chain is transistors.
`timescale 1ps / 1ps

module standin_top (digital_in, digital_out);

  input  wire [2:0]  digital_in;   // ck_ref, ck_in, rst_n
  output wire [11:0] digital_out;  // ck_fb, mod[3:0], dac[6:0]

  wire       ck_ref = digital_in[2];
  wire       ck_in  = digital_in[1];
  wire       rst_n  = digital_in[0];
  wire [3:0] mod;
  wire [6:0] dac;
  reg        ck_fb;
  reg  [4:0] count;
  reg  [5:0] cycles;
  integer    counts_file;

  initial begin
    ck_fb  = 1'b0;
    count  = 5'd15;
    cycles = 6'd0;
    counts_file = $fopen("chain_counts.txt", "w");
  end

  // CHAIN STAND-IN
  // The period is 16 + mod periods of ck_in, with mod taken when the count reloads.
  // Each line holds the time of a feedback edge and the ck_in periods of the cycle it ends.
  always @(posedge ck_in) begin
    cycles <= cycles + 6'd1;
    if (count == 5'd0) begin
      count <= 5'd15 + mod;
      ck_fb <= 1'b1;
      $fwrite(counts_file, "%.6e %0d\n", $realtime * 1.0e-12, cycles + 6'd1);
      cycles <= 6'd0;
    end else begin
      count <= count - 5'd1;
      if (count == 5'd12) ck_fb <= 1'b0;
    end
  end

  nukspur_logic_cosim u_logic (
    .digital_in  ({ck_ref, ck_fb, rst_n}),
    .digital_out ({mod, dac})
  );

  assign digital_out = {ck_fb, mod, dac};

endmodule
