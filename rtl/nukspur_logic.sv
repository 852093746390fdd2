// Whole on-chip logic: registers, sequencer, band search, lock detection, MASH and cancellation.
module nukspur_logic #(
  parameter logic [25:0] FCW_RESET = 26'd47 << 20
) (
  // register port, synchronous to ck_ref
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        cal_sat,

  // clocks and analog inputs
  input  logic        ck_ref,
  input  logic        ck_fb,
  input  logic        ck_cnt,      // divcnt bit 4
  input  logic [4:0]  cnt_low,     // divcnt bits 4 to 0
  input  logic        early,
  input  logic        vcmp,

  // analog controls
  output logic [4:0]  band,
  output logic [3:0]  mod,
  output logic [6:0]  dac,         // sign (1 sinks), magnitude
  output logic [5:0]  vpre,
  output logic [3:0]  vfine,       // comparator threshold above the ladder, 1/16 ladder step
  output logic        preset,
  output logic        cp_en,
  output logic        cnt_en,
  output logic [1:0]  pump_trim
);

  logic        rst_ref_n;
  logic        rst_fb_n;

  // RESETS
  nukspur_reset_sync u_reset_ref (
    .clk        (ck_ref),
    .rst_n      (rst_n),
    .rst_sync_n (rst_ref_n)
  );

  nukspur_reset_sync #(
    .FALLING (1'b1)
  ) u_reset_fb (
    .clk        (ck_fb),
    .rst_n      (rst_n),
    .rst_sync_n (rst_fb_n)
  );

  // COMPARATOR AND EARLY/LATE BITS
  logic vcmp_ref;
  logic early_ref;

  nukspur_sync u_vcmp_sync (
    .clk   (ck_ref),
    .rst_n (rst_ref_n),
    .d     (vcmp),
    .q     (vcmp_ref)
  );

  nukspur_sync u_early_sync (
    .clk   (ck_ref),
    .rst_n (rst_ref_n),
    .d     (early),
    .q     (early_ref)
  );

  // REGISTERS
  logic        start, hop, calibrate;
  logic        manual, manual_cp_en, manual_preset, manual_cal_dither;
  logic [4:0]  manual_band;
  logic [9:0]  manual_threshold;
  logic [25:0] fcw_target;
  logic        fcw_commit;
  logic [3:0]  block_log2, step_log2;
  logic [7:0]  blocks;
  logic [5:0]  quiet_index;
  logic        code_valid;
  logic [4:0]  code_band;
  logic [5:0]  code_vint;
  logic        code_store;
  logic [5:0]  code_captured;
  logic        amp_write, theta_write, entry_write;
  logic [2:0]  entry_address;
  logic [11:0] amp;
  logic [15:0] theta;
  logic [15:0] entry_rdata;
  logic        busy;
  logic        fcw_busy;
  logic [3:0]  state_code;
  logic [12:0] search_count;

  nukspur_regs #(
    .FCW_RESET (FCW_RESET)
  ) u_regs (
    .ck_ref            (ck_ref),
    .rst_n             (rst_ref_n),
    .reg_addr          (reg_addr),
    .reg_wdata         (reg_wdata),
    .reg_we            (reg_we),
    .reg_rdata         (reg_rdata),
    .start             (start),
    .hop               (hop),
    .calibrate         (calibrate),
    .manual            (manual),
    .manual_cp_en      (manual_cp_en),
    .manual_preset     (manual_preset),
    .manual_cal_dither (manual_cal_dither),
    .manual_band       (manual_band),
    .manual_threshold  (manual_threshold),
    .fcw               (fcw_target),
    .fcw_commit        (fcw_commit),
    .pump_trim         (pump_trim),
    .block_log2        (block_log2),
    .step_log2         (step_log2),
    .blocks            (blocks),
    .quiet_index       (quiet_index),
    .code_valid        (code_valid),
    .code_band         (code_band),
    .code_vint         (code_vint),
    .code_store        (code_store),
    .store_band        (band),
    .store_vint        (code_captured),
    .amp_write         (amp_write),
    .theta_write       (theta_write),
    .entry_write       (entry_write),
    .entry_address     (entry_address),
    .amp               (amp),
    .theta             (theta),
    .entry_rdata       (entry_rdata),
    .locked            (locked),
    .cal_sat           (cal_sat),
    .busy              (busy),
    .fcw_busy          (fcw_busy),
    .early             (early_ref),
    .vcmp              (vcmp_ref),
    .state_code        (state_code),
    .band              (band),
    .vpre              (vpre),
    .vfine             (vfine),
    .search_count      (search_count)
  );

  // SEQUENCER
  logic       fcw_write;
  logic       search_start, search_busy;
  logic [4:0] search_band;
  logic       lock_enable;
  logic       reload_request, reload_busy;
  logic       rescale;
  logic       cal_start, cal_stop, cal_busy;
  logic       rescale_busy;
  logic       sequencer_busy;
  logic       threshold_up, threshold_down;
  logic       cal_dither;
  logic       cancel_on;
  logic       phase_hit;
  logic       slip;

  nukspur_sequencer u_sequencer (
    .ck_ref            (ck_ref),
    .rst_n             (rst_ref_n),
    .start             (start),
    .hop               (hop),
    .calibrate         (calibrate),
    .manual            (manual),
    .manual_cp_en      (manual_cp_en),
    .manual_preset     (manual_preset),
    .manual_cal_dither (manual_cal_dither),
    .manual_band       (manual_band),
    .manual_threshold  (manual_threshold),
    .fcw_commit        (fcw_commit),
    .code_valid        (code_valid),
    .code_band         (code_band),
    .code_vint         (code_vint),
    .code_store        (code_store),
    .code_captured     (code_captured),
    .fcw_busy          (fcw_busy),
    .fcw_write         (fcw_write),
    .search_start      (search_start),
    .search_busy       (search_busy),
    .search_band       (search_band),
    .phase_hit         (phase_hit),
    .slip              (slip),
    .lock_enable       (lock_enable),
    .locked            (locked),
    .reload_request    (reload_request),
    .reload_busy       (reload_busy),
    .rescale           (rescale),
    .cal_start         (cal_start),
    .cal_stop          (cal_stop),
    .cal_busy          (cal_busy),
    .threshold_up      (threshold_up),
    .threshold_down    (threshold_down),
    .vcmp              (vcmp_ref),
    .band              (band),
    .vpre              (vpre),
    .vfine             (vfine),
    .preset            (preset),
    .cp_en             (cp_en),
    .cal_dither        (cal_dither),
    .cancel_on         (cancel_on),
    .busy              (sequencer_busy),
    .state_code        (state_code)
  );

  assign busy = sequencer_busy || rescale_busy;

  // BAND SEARCH
  /* verilator lint_off UNUSEDSIGNAL */
  logic [12:0] trial_count [5];   // kept for the bench and for debug
  /* verilator lint_on UNUSEDSIGNAL */

  nukspur_band_search u_search (
    .ck_ref       (ck_ref),
    .rst_n        (rst_ref_n),
    .start        (search_start),
    .fcw          (fcw_target),
    .ck_cnt       (ck_cnt),
    .cnt_low      (cnt_low),
    .busy         (search_busy),
    .cnt_en       (cnt_en),
    .band         (search_band),
    .trial_count  (trial_count),
    .chosen_count (search_count)
  );

  // LOCK DETECTION
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] count_difference;
  /* verilator lint_on UNUSEDSIGNAL */

  nukspur_lock_detect u_lock (
    .ck_ref         (ck_ref),
    .rst_ref_n      (rst_ref_n),
    .ck_fb          (ck_fb),
    .rst_fb_n       (rst_fb_n),
    .enable         (lock_enable),
    .locked         (locked),
    .edge_in_window (phase_hit),
    .difference     (count_difference)
  );

  // FCW HANDSHAKE AND MASH
  logic [25:0] fcw;
  logic [3:0]  mash_mod;
  logic        apply_ref;
  logic        apply_next;
  logic        apply_ahead;
  logic        load_fb;
  logic        cal_dither_fb;
  logic [19:0] mash_phase;

  nukspur_fcw_cdc #(
    .FCW_RESET (FCW_RESET)
  ) u_fcw (
    .ck_ref    (ck_ref),
    .rst_ref_n (rst_ref_n),
    .ck_fb     (ck_fb),
    .rst_fb_n  (rst_fb_n),
    .fcw_in    (fcw_target),
    .fcw_write (fcw_write),
    .fcw_busy  (fcw_busy),
    .fcw       (fcw),
    .apply_ref  (apply_ref),
    .apply_next (apply_next),
    .apply_ahead (apply_ahead),
    .load_fb    (load_fb)
  );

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
    .mod        (mash_mod),
    .phase      (mash_phase)
  );

  // PHASE ALIGNMENT
  // Each toggle of slip adds one to a single ratio, one divider input period, while the pumps are off. The MASH
  // and the pattern do not see it; the phase reload after lock takes it up with the search's own slips.
  logic slip_fb;
  logic slip_seen;
  logic slip_now;

  nukspur_sync #(
    .FALLING (1'b1)
  ) u_slip_sync (
    .clk   (ck_fb),
    .rst_n (rst_fb_n),
    .d     (slip),
    .q     (slip_fb)
  );

  always_ff @(negedge ck_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      slip_seen <= 1'b0;
      slip_now  <= 1'b0;
    end else begin
      slip_seen <= slip_fb;
      slip_now  <= slip_fb ^ slip_seen;
    end

  assign mod = mash_mod + {3'b0, slip_now};

  // CANCELLATION
  logic [19:0] pattern_phase;
  logic        reload_next;
  logic [19:0] reload_offset;

  nukspur_phase_cdc u_phase (
    .ck_ref        (ck_ref),
    .rst_ref_n     (rst_ref_n),
    .ck_fb         (ck_fb),
    .rst_fb_n      (rst_fb_n),
    .request       (reload_request),
    .pattern_phase (pattern_phase),
    .mash_phase    (mash_phase),
    .busy          (reload_busy),
    .reload_next   (reload_next),
    .reload_offset (reload_offset)
  );

  nukspur_pattern u_pattern (
    .ck_ref        (ck_ref),
    .rst_n         (rst_ref_n),
    .step_in       (fcw[19:0]),
    .apply         (apply_ref),
    .apply_next    (apply_next),
    .apply_ahead   (apply_ahead),
    .reload_next   (reload_next),
    .reload_offset (reload_offset),
    .amp           (amp[11:6]),
    .amp_on        (cancel_on),
    .theta         (theta[15:8]),
    .dac           (dac),
    .phase         (pattern_phase)
  );

  nukspur_cancel u_cancel (
    .ck_ref         (ck_ref),
    .rst_n          (rst_ref_n),
    .fcw            (fcw_target),
    .amp_write      (amp_write),
    .theta_write    (theta_write),
    .entry_write    (entry_write),
    .entry_address  (entry_address),
    .wdata          (reg_wdata),
    .entry_rdata    (entry_rdata),
    .rescale        (rescale),
    .cal_start      (cal_start),
    .cal_stop       (cal_stop),
    .cal_busy       (cal_busy),
    .rescale_busy   (rescale_busy),
    .block_log2     (block_log2),
    .step_log2      (step_log2),
    .blocks         (blocks),
    .quiet_index    (quiet_index),
    .vcmp           (vcmp_ref),
    .pattern_index  (pattern_phase[19:12]),
    .amp            (amp),
    .theta          (theta),
    .cal_sat        (cal_sat),
    .threshold_up   (threshold_up),
    .threshold_down (threshold_down)
  );

endmodule
