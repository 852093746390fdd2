// Whole logic around the real-number model: cold starts on two channels, then a hop back with stored codes.
`timescale 1ps / 1fs

module nukspur_system_tb;

  localparam logic [4:0] CONTROL  = 5'h00;
  localparam logic [4:0] STATUS   = 5'h01;
  localparam logic [4:0] FCW_LOW  = 5'h02;
  localparam logic [4:0] FCW_HIGH = 5'h03;
  localparam logic [4:0] CHANNEL  = 5'h04;
  localparam logic [15:0] START   = 16'h0001;
  localparam logic [15:0] HOP     = 16'h0002;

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

  real         fcw_first, fcw_second, lock_wait, settle_wait;
  logic [25:0] code_first, code_second;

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
  // Each write is set up on the falling edge of ck_ref and taken on the next rising edge.
  task automatic write(logic [4:0] address, logic [15:0] data);
    @(negedge ck_ref);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge ck_ref);
    reg_we = 1'b0;
  endtask

  task automatic write_fcw(logic [25:0] code);
    write(FCW_LOW, code[15:0]);
    write(FCW_HIGH, {6'd0, code[25:16]});
  endtask

  // The event line gives the time at which the command reached the registers.
  task automatic command(string name, logic [15:0] data);
    write(CONTROL, data);
    $display("event %s %.15e", name, $realtime * 1e-12 - 0.5e-8);
  endtask

  // The sequence has ended once the sequencer has been busy and then stands idle with the loop locked. The lock
  // figures come from the model's own edges; this only paces the commands.
  task automatic wait_ready(string name);
    real  deadline;
    logic seen_busy;
    deadline  = $realtime * 1e-12 + lock_wait;
    seen_busy = 1'b0;
    reg_addr  = STATUS;
    while ($realtime * 1e-12 < deadline) begin
      @(posedge ck_ref);
      #1;
      seen_busy = seen_busy || reg_rdata[2];
      if (seen_busy && !reg_rdata[2] && reg_rdata[0]) break;
    end
    if (seen_busy && !reg_rdata[2] && reg_rdata[0]) $display("event %s_ready %.15e", name, $realtime * 1e-12);
    else                                             $display("event %s_timeout %.15e", name, $realtime * 1e-12);
    #(settle_wait * 1e12);
  endtask

  initial begin
    if (!$value$plusargs("fcw_first=%f", fcw_first)) fcw_first = 46.0 + 1.0 / 64.0;
    if (!$value$plusargs("fcw_second=%f", fcw_second)) fcw_second = 48.0 - 1.0 / 64.0;
    if (!$value$plusargs("lock_wait=%f", lock_wait)) lock_wait = 20e-6;
    if (!$value$plusargs("settle_wait=%f", settle_wait)) settle_wait = 4e-6;
    code_first  = 26'($rtoi(fcw_first * 1048576.0 + 0.5));
    code_second = 26'($rtoi(fcw_second * 1048576.0 + 0.5));
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;

    // Reset falls after time zero, so that the flops' asynchronous reset sees an edge in two-state simulation.
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    #1099;
    rst_n = 1'b1;
    repeat (4) @(posedge ck_ref);

    // COLD STARTS
    write(CHANNEL, 16'd0);
    write_fcw(code_first);
    command("cold_first", START);
    wait_ready("cold_first");

    write(CHANNEL, 16'd1);
    write_fcw(code_second);
    command("cold_second", START);
    wait_ready("cold_second");

    // HOP WITH STORED CODES
    write(CHANNEL, 16'd0);
    write_fcw(code_first);
    command("hop", HOP);
    wait_ready("hop");

    $display("model_cycles = %0d", u_analog.cycle);
    $display("model_assert_failures = %0d", u_analog.failures);
    $finish;
  end

endmodule
