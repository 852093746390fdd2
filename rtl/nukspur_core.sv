// Logic that runs during the closed loop: FCW register, MASH and cancellation pattern.
module nukspur_core #(
  parameter logic [25:0] FCW_RESET = 26'd47 << 20
) (
  input  logic        ck_ref,
  input  logic        ck_fb,
  input  logic        rst_n,
  input  logic [25:0] fcw_in,
  input  logic        fcw_write,
  output logic        fcw_busy,
  input  logic [5:0]  amp,
  input  logic [7:0]  theta,
  input  logic        cal_dither,
  output logic [3:0]  mod,
  output logic [6:0]  dac
);

  logic        rst_ref_n;
  logic        rst_fb_n;
  logic [25:0] fcw;
  logic        apply_ref;
  logic        apply_next;
  logic        apply_ahead;
  logic        load_fb;
  logic        cal_dither_fb;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [19:0] mash_phase;      // phase reload is not part of the core
  logic [19:0] pattern_phase;
  /* verilator lint_on UNUSEDSIGNAL */

  // RESETS
  nukspur_reset_sync u_reset_ref (
    .clk        (ck_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ref_n)
  );

  // The whole ck_fb domain runs on the falling edge, so that no path inside it is a half cycle.
  nukspur_reset_sync #(
    .FALLING (1'b1)
  ) u_reset_fb (
    .clk        (ck_fb),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fb_n)
  );

  // FCW HANDSHAKE
  nukspur_fcw_cdc #(
    .FCW_RESET (FCW_RESET)
  ) u_fcw (
    .ck_ref    (ck_ref),
    .rst_ref_n (rst_ref_n),
    .ck_fb     (ck_fb),
    .rst_fb_n  (rst_fb_n),
    .fcw_in    (fcw_in),
    .fcw_write (fcw_write),
    .fcw_busy  (fcw_busy),
    .fcw       (fcw),
    .apply_ref  (apply_ref),
    .apply_next (apply_next),
    .apply_ahead (apply_ahead),
    .load_fb    (load_fb)
  );

  // MASH
  nukspur_sync #(
    .FALLING (1'b1)
  ) u_cal_sync (
    .clk   (ck_fb),
    .rst_n (rst_fb_n),
    .d     (cal_dither),
    .q     (cal_dither_fb)
  );

  nukspur_mash #(
    .FCW_RESET (FCW_RESET)
  ) u_mash (
    .ck_fb      (ck_fb),
    .rst_n      (rst_fb_n),
    .fcw        (fcw),
    .load       (load_fb),
    .cal_dither (cal_dither_fb),
    .mod        (mod),
    .phase      (mash_phase)
  );

  // CANCELLATION PATTERN
  nukspur_pattern u_pattern (
    .ck_ref        (ck_ref),
    .rst_n         (rst_ref_n),
    .step_in       (fcw[19:0]),
    .apply         (apply_ref),
    .apply_next    (apply_next),
    .apply_ahead   (apply_ahead),
    .reload_next   (1'b0),
    .reload_offset (20'd0),
    .amp           (amp),
    .amp_on        (1'b1),
    .theta         (theta),
    .dac           (dac),
    .phase         (pattern_phase)
  );

endmodule
