// Closed loop of the run-time core and the real-number model, from a preset with the loop closing at t_close.
`timescale 1ps / 1fs

module nukspur_model_tb;

  logic       ck_ref, ck_fb, early, vcmp, ck_cnt;
  logic [4:0] cnt_low;
  logic [4:0] band;
  logic [3:0] mod;
  logic [6:0] dac;
  logic [5:0] vpre;
  logic [3:0] vfine;
  logic       preset, cp_en, cnt_en;
  logic       rst_n;

  logic [25:0] fcw_code;
  logic        fcw_write, fcw_done, fcw_busy;
  logic [5:0]  amp;
  logic [7:0]  theta;
  logic        cal_dither;
  real         fcw, t_close, t_stop;
  int          value;

  nukspur_analog u_analog (
    .ck_ref  (ck_ref),
    .ck_fb   (ck_fb),
    .early   (early),
    .vcmp    (vcmp),
    .ck_cnt  (ck_cnt),
    .cnt_low (cnt_low),
    .band    (band),
    .mod     (mod),
    .dac     (dac),
    .vpre    (vpre),
    .preset  (preset),
    .cp_en   (cp_en),
    .cnt_en  (cnt_en),
    .vfine   (vfine)
  );

  nukspur_core u_core (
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

  // SETTINGS
  initial begin
    if (!$value$plusargs("fcw=%f", fcw)) fcw = 47.0 + 1.0 / 64.0;
    fcw_code = 26'($rtoi(fcw * 1048576.0 + 0.5));
    if (!$value$plusargs("amp=%d", value)) value = 0;
    amp = 6'(value);
    if (!$value$plusargs("theta=%d", value)) value = 0;
    theta = 8'(value);
    if (!$value$plusargs("cal_dither=%d", value)) value = 0;
    cal_dither = value != 0;
    if (!$value$plusargs("band=%d", value)) value = 16;
    band = 5'(value);
    if (!$value$plusargs("vpre=%d", value)) value = 32;
    vpre = 6'(value);
    if (!$value$plusargs("vfine=%d", value)) value = 0;
    vfine = 4'(value);
    if (!$value$plusargs("t_close=%f", t_close)) t_close = 120e-9;
    if (!$value$plusargs("t_stop=%f", t_stop)) t_stop = 2e-6;
    preset = 1'b0;
    cnt_en = 1'b0;
    cp_en  = 1'b0;
    // Reset falls after time zero, so that the flops' asynchronous reset sees an edge in two-state simulation.
    rst_n  = 1'b1;
    #1;
    rst_n = 1'b0;
    #1099;
    rst_n = 1'b1;
  end

  // The pumps turn on at t_close, wherever it falls in the cycle, as the transistor loop bench's enable does. A run
  // closed from the start turns them on at the first ck_ref edge, so the PFD never pairs an earlier ck_fb edge.
  initial begin
    #1;
    if (t_close * 1e12 > 1.0) #((t_close * 1e12) - 1.0);
    else @(posedge ck_ref);
    cp_en = 1'b1;
  end

  // FCW WRITE
  // One write once the handshake is idle after reset, as in the loop bench.
  always @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      fcw_write <= 1'b0;
      fcw_done  <= 1'b0;
    end else begin
      fcw_write <= !fcw_done && !fcw_busy && !fcw_write;
      if (fcw_write) fcw_done <= 1'b1;
    end

  // END
  initial begin
    #1;
    #((t_stop * 1e12) - 1.0);
    $display("model_cycles = %0d", u_analog.cycle);
    $display("model_assert_failures = %0d", u_analog.failures);
    $finish;
  end

endmodule
