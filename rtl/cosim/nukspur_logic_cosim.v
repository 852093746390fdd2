// Bench wrapper that runs nukspur_core inside ngspice's d_cosim.
`timescale 1ps / 1ps

module nukspur_logic_cosim (digital_in, digital_out);

  input  wire [2:0]  digital_in;   // ck_ref, ck_fb, rst_n (first node is bit 2)
  output wire [10:0] digital_out;  // mod[3:0], dac[6:0] (first node is bit 10)

  wire       ck_ref = digital_in[2];
  wire       ck_fb  = digital_in[1];
  wire       rst_n  = digital_in[0];
  wire       fcw_busy;
  wire [3:0] mod;
  wire [6:0] dac;

  reg [25:0] fcw_code;
  reg [5:0]  amp;
  reg [7:0]  theta;
  reg        cal_dither;
  reg        fcw_write;
  reg        fcw_done;
  real       fcw;
  integer    value;
  integer    n_file;
  reg [1023:0] n_file_name;

  // REGISTER VALUES
  initial begin
    if (!$value$plusargs("fcw=%f", fcw)) fcw = 47.0 + 1.0 / 64.0;
    fcw_code = $rtoi(fcw * 1048576.0 + 0.5);
    if (!$value$plusargs("amp=%d", value)) value = 0;
    amp = value;
    if (!$value$plusargs("theta=%d", value)) value = 0;
    theta = value;
    if (!$value$plusargs("cal_dither=%d", value)) value = 0;
    cal_dither = value;
    if (!$value$plusargs("nfile=%s", n_file_name)) n_file_name = "nukspur_logic_n.txt";
    n_file = $fopen(n_file_name, "w");
  end

  // FCW WRITE
  // One write once the handshake is idle after reset, as the register block will do.
  always @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      fcw_write <= 1'b0;
      fcw_done  <= 1'b0;
    end else begin
      fcw_write <= !fcw_done && !fcw_busy && !fcw_write;
      if (fcw_write) fcw_done <= 1'b1;
    end

  nukspur_core u_logic (
    .ck_ref     (ck_ref),
    .ck_fb      (ck_fb),
    .rst_n      (rst_n),
    .fcw_in     (fcw_code),
    .fcw_write  (fcw_write),
    .fcw_busy   (fcw_busy),
    .amp        (amp),
    .theta      (theta),
    .cal_dither (cal_dither),
    .mod        (mod),
    .dac        (dac)
  );

  assign digital_out = {mod, dac};

  // N LOG
  // One line a rising ck_fb edge: its time and 16 + mod, as set on the falling edge before it.
  always @(posedge ck_fb)
    $fwrite(n_file, "%.6e %0d\n", $realtime * 1.0e-12, mod + 16);

endmodule
