// Whole logic around the real-number model: a cold start, the sign-LMS, then a record with the DAC running.
`timescale 1ps / 1fs

module nukspur_sweep_tb;

  localparam logic [4:0] CONTROL  = 5'h00;
  localparam logic [4:0] STATUS   = 5'h01;
  localparam logic [4:0] FCW_LOW  = 5'h02;
  localparam logic [4:0] FCW_HIGH = 5'h03;
  localparam logic [4:0] CHANNEL  = 5'h04;
  localparam logic [4:0] AMP      = 5'h07;
  localparam logic [4:0] LMS      = 5'h0A;
  localparam logic [15:0] START     = 16'h0001;
  localparam logic [15:0] CALIBRATE = 16'h0004;
  localparam real NEVER = 1.0e3;

  logic        ck_ref, ck_fb, early, vcmp, ck_cnt;
  logic [4:0]  cnt_low;
  logic [4:0]  band;
  logic [3:0]  mod;
  logic [6:0]  dac;
  logic [5:0]  vpre;
  logic [3:0]  vfine;
  logic        preset, cp_en, cnt_en;
  logic [1:0]  pump_trim;
  logic        rst_n;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata, reg_rdata;
  logic        reg_we;
  logic        locked, cal_sat;

  real         fcw, settle, record;
  real         fundamental;          // multiplies the fitted kicks' fundamental alone, as the logic bench does
  int          calibrate;            // 0 leaves A at zero, the DAC off
  int          withhold_dac;         // 1 keeps the DAC's charge from the loop from the record stage on
  int          start_limit;
  int          coarse_block_log2, coarse_step_log2, coarse_blocks;
  int          fine_block_log2, fine_step_log2, fine_blocks;
  logic [25:0] code;
  int          lock_falls = 0;
  bit          recording  = 1'b0;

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

  nukspur_logic u_logic (
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (reg_rdata),
    .locked    (locked),
    .cal_sat   (cal_sat),
    .ck_ref    (ck_ref),
    .ck_fb     (ck_fb),
    .ck_cnt    (ck_cnt),
    .cnt_low   (cnt_low),
    .early     (early),
    .vcmp      (vcmp),
    .band      (band),
    .mod       (mod),
    .dac       (dac),
    .vpre      (vpre),
    .vfine     (vfine),
    .preset    (preset),
    .cp_en     (cp_en),
    .cnt_en    (cnt_en),
    .pump_trim (pump_trim)
  );

  // REGISTER PORT
  task automatic write(logic [4:0] address, logic [15:0] data);
    @(negedge ck_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ck_ref);
    reg_we   = 1'b0;
    reg_addr = STATUS;
  endtask

  // Waits for the sequencer to turn busy and then stand idle with the loop locked.
  task automatic wait_done(int limit, output bit done);
    bit seen_busy;
    seen_busy = 1'b0;
    done      = 1'b0;
    reg_addr  = STATUS;
    for (int cycles = 0; cycles < limit; cycles++) begin
      @(posedge ck_ref);
      #1;
      seen_busy = seen_busy || reg_rdata[2];
      if (seen_busy && !reg_rdata[2] && reg_rdata[0]) begin
        done = 1'b1;
        break;
      end
    end
  endtask

  always @(negedge locked) if (rst_n && recording) lock_falls++;

  // LMS TRACE
  // A and theta after every block, for the bench's convergence count.
  int block = 0;

  always @(posedge ck_ref)
    if (u_logic.u_cancel.cal_busy && !u_logic.u_cancel.rescale_busy && u_logic.u_cancel.blocks_left != '0
        && u_logic.u_cancel.block_count == u_logic.u_cancel.block_last && !u_logic.u_cancel.cal_stop) begin
      #1;
      block++;
      $display("lms_block %0d %.6f %.6f", block, real'(u_logic.u_cancel.amp) / 64.0,
               real'(u_logic.u_cancel.theta) / 65536.0);
    end

  task automatic run_lms(int block_log2, int step_log2, int blocks, string name);
    bit done;
    write(LMS, {8'(blocks), 4'(step_log2), 4'(block_log2)});
    write(CONTROL, CALIBRATE);
    wait_done(blocks * (256 << block_log2) + 2000, done);
    $display("event %s_end %.15e", name, $realtime * 1e-12);
    if (!done) $display("event %s_timeout %.15e", name, $realtime * 1e-12);
  endtask

  initial begin
    bit done;
    if (!$value$plusargs("fcw=%f", fcw)) fcw = 47.0 + 1.0 / 64.0;
    if (!$value$plusargs("settle=%f", settle)) settle = 5e-6;
    if (!$value$plusargs("record=%f", record)) record = 100e-6;
    if (!$value$plusargs("start_limit=%d", start_limit)) start_limit = 3000;
    if (!$value$plusargs("fundamental=%f", fundamental)) fundamental = 1.0;
    if (!$value$plusargs("calibrate=%d", calibrate)) calibrate = 1;
    if (!$value$plusargs("withhold_dac=%d", withhold_dac)) withhold_dac = 0;
    if (!$value$plusargs("coarse_block_log2=%d", coarse_block_log2)) coarse_block_log2 = 2;
    if (!$value$plusargs("coarse_step_log2=%d", coarse_step_log2)) coarse_step_log2 = 6;
    if (!$value$plusargs("coarse_blocks=%d", coarse_blocks)) coarse_blocks = 32;
    if (!$value$plusargs("fine_block_log2=%d", fine_block_log2)) fine_block_log2 = 4;
    if (!$value$plusargs("fine_step_log2=%d", fine_step_log2)) fine_step_log2 = 4;
    if (!$value$plusargs("fine_blocks=%d", fine_blocks)) fine_blocks = 16;
    code      = 26'($rtoi(fcw * 1048576.0 + 0.5));
    reg_addr  = STATUS;
    reg_wdata = '0;
    reg_we    = 1'b0;

    // Reset falls after time zero, so that the flops' asynchronous reset sees an edge in two-state simulation.
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    #1099;
    rst_n = 1'b1;
    repeat (4) @(posedge ck_ref);
    for (int k = 1; k < 3; k++) begin
      u_analog.gamma_r[k] = u_analog.gamma_r[k] * fundamental;
      u_analog.gamma_f[k] = u_analog.gamma_f[k] * fundamental;
    end

    // COLD START
    write(CHANNEL, 16'd0);
    write(FCW_LOW, code[15:0]);
    write(FCW_HIGH, {6'd0, code[25:16]});
    write(CONTROL, START);
    wait_done(start_limit, done);
    $display("event start_end %.15e", $realtime * 1e-12);
    $display("start_assert_failures = %0d", u_analog.failures);
    if (!done) $display("event start_timeout %.15e", $realtime * 1e-12);

    // CALIBRATION
    // Coarse steps from A = 0, then fine ones from where they ended.
    if (done) write(AMP, 16'd0);
    if (done && calibrate != 0) begin
      run_lms(coarse_block_log2, coarse_step_log2, coarse_blocks, "coarse");
      run_lms(fine_block_log2, fine_step_log2, fine_blocks, "fine");
    end
    $display("cal_amp_lsb = %.6f", real'(u_logic.u_cancel.amp) / 64.0);
    $display("cal_theta_turn = %.6f", real'(u_logic.u_cancel.theta) / 65536.0);
    $display("cal_sat = %0d", cal_sat);
    $display("cal_blocks = %0d", block);

    // RECORD
    // The DAC runs on with the stored A and theta and the lock-mode dither. The paired DAC-off run withholds its
    // charge from here, so that the loop has the settle time to leave the DAC's line before the record.
    u_analog.record_from = $realtime * 1e-12 + settle;
    u_analog.dac_stage = $realtime * 1e-12;
    u_analog.dac_off   = withhold_dac != 0;
    $display("event record_start %.15e", u_analog.record_from);
    recording = 1'b1;
    #((settle + record) * 1e12);
    u_analog.record_from = NEVER;
    $display("record_lock_falls = %0d", lock_falls);
    $display("record_locked = %0d", locked);
    $display("record_dac_packets = %0d", u_analog.dac_packets);
    $display("model_cycles = %0d", u_analog.cycle);
    $display("model_assert_failures = %0d", u_analog.failures);
    $finish;
  end

endmodule
