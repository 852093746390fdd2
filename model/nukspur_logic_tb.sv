// Self-checking testbench of the whole logic closed around the real-number model.
`timescale 1ps / 1fs

module nukspur_logic_tb;

  localparam real TWO_PI = 6.283185307179586;
  localparam real F_REF  = 100e6;

  localparam logic [4:0] CONTROL  = 5'h00;
  localparam logic [4:0] STATUS   = 5'h01;
  localparam logic [4:0] FCW_LOW  = 5'h02;
  localparam logic [4:0] FCW_HIGH = 5'h03;
  localparam logic [4:0] CHANNEL  = 5'h04;
  localparam logic [4:0] AMP      = 5'h07;
  localparam logic [4:0] THETA    = 5'h08;
  localparam logic [4:0] LMS      = 5'h0A;
  localparam logic [15:0] START     = 16'h0001;
  localparam logic [15:0] CALIBRATE = 16'h0004;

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

`ifdef NUKSPUR_GATES
  `define NUKSPUR_LOGIC nukspur_logic_gates
`else
  `define NUKSPUR_LOGIC nukspur_logic
`endif

  `NUKSPUR_LOGIC u_logic (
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

`ifdef NUKSPUR_GATES
  // RTL TWIN
  // The netlist keeps only its ports, so the twin listens to the same inputs and serves as the
  // reference for the state that the ports do not show.
  logic [15:0] twin_rdata;
  logic        twin_locked, twin_cal_sat, twin_preset, twin_cp_en, twin_cnt_en;
  logic [4:0]  twin_band;
  logic [3:0]  twin_mod, twin_vfine;
  logic [6:0]  twin_dac;
  logic [5:0]  twin_vpre;
  logic [1:0]  twin_pump_trim;

  nukspur_logic u_twin (
    .rst_n     (rst_n),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_we    (reg_we),
    .reg_rdata (twin_rdata),
    .locked    (twin_locked),
    .cal_sat   (twin_cal_sat),
    .ck_ref    (ck_ref),
    .ck_fb     (ck_fb),
    .ck_cnt    (ck_cnt),
    .cnt_low   (cnt_low),
    .early     (early),
    .vcmp      (vcmp),
    .band      (twin_band),
    .mod       (twin_mod),
    .dac       (twin_dac),
    .vpre      (twin_vpre),
    .vfine     (twin_vfine),
    .preset    (twin_preset),
    .cp_en     (twin_cp_en),
    .cnt_en    (twin_cnt_en),
    .pump_trim (twin_pump_trim)
  );
`endif

  // SETTINGS
  // The couplings multiply the fundamental of the fitted kicks. At tt, 1500 gives 37 to 45 DAC LSB on
  // the four calibrated channels and 6000 gives 157 LSB, beyond the DAC's 63.
  real coupling_normal;
  real coupling_over;
  int  start_limit;            // cycles from a start to lock and RUN
  int  hold_windows;
  int  coarse_block_log2, coarse_step_log2, coarse_blocks;
  int  fine_block_log2, fine_step_log2, fine_blocks;
  int  failures = 0;
  int  cases    = 0;
  int  excused  = 0;           // model assertions the oscillator step is expected to break

  // RESULTS
  task automatic result(string name, bit ok, string reason);
    cases++;
    if (ok) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s: %s", name, reason);
    end
  endtask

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

  task automatic read(logic [4:0] address, output logic [15:0] data);
    @(negedge ck_ref);
    reg_addr = address;
    #1;
    data     = reg_rdata;
    reg_addr = STATUS;
  endtask

  // A and theta read in the same half cycle
  task automatic read_cancel(output real amp, output real theta);
    @(negedge ck_ref);
    reg_addr = AMP;
    #1;
    amp      = real'(reg_rdata) / 64.0;
    reg_addr = THETA;
    #1;
    theta    = real'(reg_rdata) / 65536.0;
    reg_addr = STATUS;
  endtask

  function automatic logic [25:0] fcw_code(real fcw);
    return 26'($rtoi(fcw * 1048576.0 + 0.5));
  endfunction

  // Waits for the sequencer to turn busy and then stand idle, and for lock where asked.
  task automatic wait_done(int limit, bit need_lock, output bit done, output int cycles);
    bit seen_busy;
    seen_busy = 1'b0;
    done      = 1'b0;
    reg_addr  = STATUS;
    for (cycles = 0; cycles < limit; cycles++) begin
      @(posedge ck_ref);
      #1;
      seen_busy = seen_busy || reg_rdata[2];
      if (seen_busy && !reg_rdata[2] && (reg_rdata[0] || !need_lock)) begin
        done = 1'b1;
        break;
      end
    end
  endtask

  task automatic start_channel(real fcw, logic [2:0] channel, output bit done, output int cycles);
    logic [25:0] code;
    code = fcw_code(fcw);
    write(CHANNEL, {13'd0, channel});
    write(FCW_LOW, code[15:0]);
    write(FCW_HIGH, {6'd0, code[25:16]});
    write(CONTROL, START);
    wait_done(start_limit, 1'b1, done, cycles);
  endtask

  // LOSS-OF-LOCK EVENTS
  int lock_falls = 0;

  always @(negedge locked) if (rst_n) lock_falls++;

`ifdef NUKSPUR_GATES
  // Reference cycles in which any output of the netlist differs from the twin's
  int twin_cycles_differ = 0;

  always @(negedge ck_ref) begin
    #3;
    if (rst_n && {reg_rdata, locked, cal_sat, band, mod, dac, vpre, vfine, preset, cp_en, cnt_en, pump_trim}
                 != {twin_rdata, twin_locked, twin_cal_sat, twin_band, twin_mod, twin_dac, twin_vpre, twin_vfine,
                     twin_preset, twin_cp_en, twin_cnt_en, twin_pump_trim})
      twin_cycles_differ++;
  end
`endif

  // EXPECTED AMPLITUDE
  // The fundamental of both kicks, the falling one turned by pi FCW, against the tank phase that
  // one DAC LSB gives through R_p C_p at the channel's offset, in DAC LSB.
  function automatic real expected_amp(real fcw, real coupling);
    real re, im, kick, lsb, a, offset, h_re, h_im, gain;
    re   = fitted_r[1] + fitted_f[1] * $cos(TWO_PI * fcw / 2.0) + fitted_f[2] * $sin(TWO_PI * fcw / 2.0);
    im   = -fitted_r[2] + fitted_f[1] * $sin(TWO_PI * fcw / 2.0) - fitted_f[2] * $cos(TWO_PI * fcw / 2.0);
    kick = coupling * $sqrt(re * re + im * im) / TWO_PI;
    gain = u_analog.f_band[u_analog.band_state] / u_analog.f_band[u_analog.k_band];
    lsb  = u_analog.k_vp * gain * gain * gain * u_analog.r_p * u_analog.dac_lsb;
    a      = $exp(-1.0 / (F_REF * u_analog.r_p * u_analog.c_p));
    offset = fcw - $floor(fcw + 0.5);
    h_re   = 1.0 - a * $cos(TWO_PI * offset);
    h_im   = a * $sin(TWO_PI * offset);
    return kick / (lsb * (1.0 - a) / $sqrt(h_re * h_re + h_im * h_im));
  endfunction

  // KICK SCALING
  // Only the fundamental is scaled, and the constant and second-harmonic terms keep their fitted
  // size. Scaled 3000 times, the second harmonic kicks 0.11 rad an edge and mixes with the tank's
  // own phase at the offset, so the line at the offset stops being linear in A and its minimum no
  // longer sits at the fundamental's amplitude.
  real fitted_r [5];
  real fitted_f [5];

  task automatic set_fundamental(real scale);
    u_analog.coupling = 1.0;
    for (int k = 1; k < 3; k++) begin
      u_analog.gamma_r[k] = fitted_r[k] * scale;
      u_analog.gamma_f[k] = fitted_f[k] * scale;
    end
  endtask

  // CALIBRATION
  task automatic run_lms(int block_log2, int step_log2, int blocks, output bit done);
    int cycles;
    write(LMS, {8'(blocks), 4'(step_log2), 4'(block_log2)});
    write(CONTROL, CALIBRATE);
    wait_done(blocks * (256 << block_log2) + 2000, 1'b1, done, cycles);
  endtask

  // Locks on the channel with the coupling given, clears A, and runs the sign-LMS twice, with
  // coarse steps and then with fine ones. The drifts are the moves of A and theta over the second
  // half of the fine run.
  task automatic calibrate(real fcw, logic [2:0] channel, real coupling, output string problem,
                           output real amp, output real amp_drift, output real theta_drift);
    bit          done;
    int          cycles;
    logic [15:0] value;
    real         amp_half, theta_half, theta_end;
    problem     = "";
    amp         = 0.0;
    amp_drift   = 0.0;
    theta_drift = 0.0;
    set_fundamental(coupling);
    start_channel(fcw, channel, done, cycles);
    if (!done) begin
      problem = $sformatf("no lock within %0d cycles of the start", start_limit);
      set_fundamental(1.0);
      return;
    end
    write(AMP, 16'd0);
    run_lms(coarse_block_log2, coarse_step_log2, coarse_blocks, done);
    if (done) begin
      write(LMS, {8'(fine_blocks), 4'(fine_step_log2), 4'(fine_block_log2)});
      write(CONTROL, CALIBRATE);
`ifdef NUKSPUR_GATES
      // The registers are read in the half cycle before the edge at which the RTL run reads A and theta.
      repeat (fine_blocks / 2 * (256 << fine_block_log2) - 1) @(posedge ck_ref);
      read_cancel(amp_half, theta_half);
`else
      repeat (fine_blocks / 2 * (256 << fine_block_log2)) @(posedge ck_ref);
      amp_half   = real'(u_logic.u_cancel.amp) / 64.0;
      theta_half = real'(u_logic.u_cancel.theta) / 65536.0;
`endif
      wait_done(fine_blocks / 2 * (256 << fine_block_log2) + 2000, 1'b1, done, cycles);
    end
`ifdef NUKSPUR_GATES
    read_cancel(amp, theta_end);
`else
    read(AMP, value);
    amp       = real'(value) / 64.0;
    theta_end = real'(u_logic.u_cancel.theta) / 65536.0;
`endif
    amp_drift   = amp - amp_half;
    theta_drift = theta_end - theta_half;
    theta_drift = theta_drift - $floor(theta_drift + 0.5);
    if (!done) problem = "a calibration did not end in lock";
    set_fundamental(1.0);
  endtask

  // CASES
  task automatic case_lock_integer();
    bit done;
    int cycles;
    u_analog.coupling = 1.0;
    start_channel(46.0, 3'd0, done, cycles);
    result("lock_at_46", done && locked,
           $sformatf("no lock and RUN within %0d cycles of the start at FCW = 46.0", start_limit));
    $display("lock_at_46_cycles = %0d", cycles);
  endtask

  // The search keeps a trial band whose count is above the target, so a target a little faster
  // than band 17 leaves band 16 as the last kept code, and only the nearer-of-two step reaches 17.
  task automatic case_band_boundary();
    bit  done;
    int  cycles;
    real above, below;
    above = (u_analog.f_band[17] + 4e6) / F_REF;
    below = (u_analog.f_band[16] - 4e6) / F_REF;
    start_channel(above, 3'd1, done, cycles);
    result("band_above_boundary", done && band == 5'd17,
           $sformatf("FCW %.6f, 4 MHz above band 17: band %0d, expected 17%s", above, band,
                     done ? "" : ", no lock"));
    start_channel(below, 3'd2, done, cycles);
    result("band_below_boundary", done && band == 5'd16,
           $sformatf("FCW %.6f, 4 MHz below band 16: band %0d, expected 16%s", below, band,
                     done ? "" : ", no lock"));
  endtask

  // The pattern's phase must equal the MASH's 2 acc1 less its dither bit on every cycle after the
  // relock that follows a search.
`ifdef NUKSPUR_GATES
  // On the netlist the pattern's phase is seen through the DAC code at full amplitude and theta
  // zero, with the DAC's charge withheld from the model so that the loop runs as in the RTL run.
  // A cycle counts as equal where the netlist's code and modulus match the twin's and the twin's
  // pattern phase equals its MASH phase.
  task automatic case_phase_reload();
    bit          done;
    int          cycles, equal, differ, codes_differ;
    real         dac_lsb_saved, dac_lsb_sink_saved, dac_offset_sink_saved;
    logic [15:0] theta_saved;
    start_channel(47.0 + 1.0 / 64.0, 3'd3, done, cycles);
    equal        = 0;
    differ       = 0;
    codes_differ = 0;
    if (done) begin
      dac_lsb_saved            = u_analog.dac_lsb;
      dac_lsb_sink_saved       = u_analog.dac_lsb_sink;
      dac_offset_sink_saved    = u_analog.dac_offset_sink;
      u_analog.dac_lsb         = 0.0;
      u_analog.dac_lsb_sink    = 0.0;
      u_analog.dac_offset_sink = 0.0;
      read(THETA, theta_saved);
      write(AMP, 16'(63 << 6));
      write(THETA, 16'd0);
      repeat (4) @(posedge ck_ref);
      repeat (2000) begin
        @(negedge ck_ref);
        #1;
        if (dac != twin_dac || mod != twin_mod) codes_differ++;
        if (dac == twin_dac && mod == twin_mod && u_twin.u_pattern.phase == u_twin.u_mash.phase) equal++;
        else differ++;
      end
      write(AMP, 16'd0);
      write(THETA, theta_saved);
      repeat (4) @(posedge ck_ref);
      u_analog.dac_lsb         = dac_lsb_saved;
      u_analog.dac_lsb_sink    = dac_lsb_sink_saved;
      u_analog.dac_offset_sink = dac_offset_sink_saved;
    end
    $display("phase_reload_codes_differ = %0d", codes_differ);
    result("phase_reload", done && differ == 0 && equal == 2000,
           done ? $sformatf("%0d of 2000 cycles differ after the relock, %0d of them in the codes", differ,
                            codes_differ)
                : "no lock after the start");
  endtask
`else
  task automatic case_phase_reload();
    bit done;
    int cycles, equal, differ;
    start_channel(47.0 + 1.0 / 64.0, 3'd3, done, cycles);
    equal  = 0;
    differ = 0;
    if (done)
      repeat (2000) begin
        @(negedge ck_ref);
        #1;
        if (u_logic.u_pattern.phase == u_logic.u_mash.phase) equal++;
        else differ++;
      end
    result("phase_reload", done && differ == 0 && equal == 2000,
           done ? $sformatf("%0d of 2000 cycles differ after the relock", differ) : "no lock after the start");
  endtask
`endif

  task automatic case_hold(real fcw, string name);
    bit done;
    int cycles, falls_before, windows;
    start_channel(fcw, 3'd4, done, cycles);
    falls_before = lock_falls;
    windows      = 0;
    if (done)
      while (windows < hold_windows) begin
        repeat (32) @(posedge ck_ref);
        windows++;
      end
    $display("%s_windows = %0d", name, windows);
    result(name, done && locked && lock_falls == falls_before && windows == 10000,
           !done ? "no lock after the start"
                 : $sformatf("%0d loss-of-lock events in %0d windows of 32 cycles%s", lock_falls - falls_before,
                             windows, windows < 10000 ? ", fewer than 10,000 windows" : ""));
  endtask

  // The oscillator steps 1 % fast and stops following its tuning nodes, so the loop can't pull it back.
  task automatic case_loss();
    bit  done;
    int  cycles, band_now;
    real k_vi_saved, k_vp_saved, f_saved;
    int  asserts_before;
    start_channel(47.0 + 1.0 / 64.0, 3'd5, done, cycles);
    if (!done) begin
      result("loss_on_1_percent", 1'b0, "no lock after the start");
      return;
    end
    @(posedge ck_ref);
    #10;
    band_now   = u_analog.band_state;
    k_vi_saved = u_analog.k_vi;
    k_vp_saved = u_analog.k_vp;
    f_saved    = u_analog.f_band[band_now];
    asserts_before = u_analog.failures;
    u_analog.f_band[band_now] = 1.01 * (47.0 + 1.0 / 64.0) * F_REF;
    u_analog.k_vi = 0.0;
    u_analog.k_vp = 0.0;
    for (cycles = 0; cycles < 1000 && locked; cycles++) @(posedge ck_ref);
    $display("loss_cycles = %0d", cycles);
    result("loss_on_1_percent", !locked && cycles <= 250,
           $sformatf("lock %s %0d cycles after the step, expected within 250", locked ? "still held" : "lost",
                     cycles));
    u_analog.f_band[band_now] = f_saved;
    u_analog.k_vi = k_vi_saved;
    u_analog.k_vp = k_vp_saved;

    // The loop drives V_int into a rail against the frozen oscillator, which the model flags.
    excused = u_analog.failures - asserts_before;
  endtask

  task automatic case_lms_zero();
    string problem;
    real   amp, amp_drift, theta_drift;
    calibrate(47.0 + 1.0 / 64.0, 3'd6, 0.0, problem, amp, amp_drift, theta_drift);
    $display("zero_coupling_amp_lsb = %.3f", amp);
    result("lms_zero_coupling", problem == "" && amp <= 0.5 && !cal_sat,
           problem != "" ? problem : $sformatf("A %.3f LSB, cal_sat %b, expected at most 0.5 LSB and low", amp,
                                               cal_sat));
  endtask

  // Converged means A within 25 % of the kicks' fundamental and A and theta settled. The drift
  // bound on A is 6 LSB, the 0.4 fC of the 2 LSB that it was before the DAC's LSB fell threefold.
  task automatic case_lms_normal(real fcw, logic [2:0] channel, string name);
    string problem;
    real   amp, amp_drift, theta_drift, wanted;
    bit    near, settled;
    calibrate(fcw, channel, coupling_normal, problem, amp, amp_drift, theta_drift);
    wanted  = expected_amp(fcw, coupling_normal);
    near    = amp > 0.75 * wanted && amp < 1.25 * wanted;
    settled = amp_drift >= -6.0 && amp_drift <= 6.0 && theta_drift >= -0.02 && theta_drift <= 0.02;
    $display("%s_amp_lsb = %.3f", name, amp);
    $display("%s_expected_lsb = %.3f", name, wanted);
    $display("%s_amp_drift_lsb = %.3f", name, amp_drift);
    $display("%s_theta_drift_turn = %.4f", name, theta_drift);
    result(name, problem == "" && near && settled && !cal_sat,
           problem != "" ? problem
                         : $sformatf("A %.3f LSB against %.3f, drifts %.3f LSB and %.4f turn, cal_sat %b", amp,
                                     wanted, amp_drift, theta_drift, cal_sat));
  endtask

  task automatic case_lms_over();
    string problem;
    real   amp, amp_drift, theta_drift;
    calibrate(47.0 + 1.0 / 64.0, 3'd7, coupling_over, problem, amp, amp_drift, theta_drift);
    $display("over_range_expected_lsb = %.3f", expected_amp(47.0 + 1.0 / 64.0, coupling_over));
    result("lms_over_range", problem == "" && cal_sat,
           problem != "" ? problem : $sformatf("A %.3f LSB with cal_sat low", amp));
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("coupling_normal=%f", coupling_normal)) coupling_normal = 1500.0;
    if (!$value$plusargs("coupling_over=%f", coupling_over)) coupling_over = 6000.0;
    if (!$value$plusargs("start_limit=%d", start_limit)) start_limit = 3000;
    if (!$value$plusargs("hold_windows=%d", hold_windows)) hold_windows = 10000;
    // The dead band stops A where the residue's correlation falls within four standard deviations
    // of the noise: about 7 LSB for blocks of 32,768 cycles and 5 LSB for blocks of 65,536.
    if (!$value$plusargs("coarse_block_log2=%d", coarse_block_log2)) coarse_block_log2 = 7;
    if (!$value$plusargs("coarse_step_log2=%d", coarse_step_log2)) coarse_step_log2 = 8;
    if (!$value$plusargs("coarse_blocks=%d", coarse_blocks)) coarse_blocks = 20;
    if (!$value$plusargs("fine_block_log2=%d", fine_block_log2)) fine_block_log2 = 8;
    if (!$value$plusargs("fine_step_log2=%d", fine_step_log2)) fine_step_log2 = 6;
    if (!$value$plusargs("fine_blocks=%d", fine_blocks)) fine_blocks = 12;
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
    fitted_r = u_analog.gamma_r;
    fitted_f = u_analog.gamma_f;

    case_lock_integer();
    case_band_boundary();
    case_phase_reload();
    case_hold(46.0 + 1.0 / 1024.0, "hold_1_1024");
    case_hold(46.5, "hold_1_2");
    case_lms_zero();
    case_lms_normal(46.0 + 1.0 / 64.0, 3'd0, "lms_46_plus");
    case_lms_normal(47.0 - 1.0 / 64.0, 3'd1, "lms_47_minus");
    case_lms_normal(47.0 + 1.0 / 64.0, 3'd2, "lms_47_plus");
    case_lms_normal(48.0 - 1.0 / 64.0, 3'd3, "lms_48_minus");
    case_lms_over();
    case_loss();

    $display("cases = %0d", cases);
    $display("model_cycles = %0d", u_analog.cycle);
    $display("model_assert_failures = %0d", u_analog.failures - excused);
    $display("model_assert_excused = %0d", excused);
`ifdef NUKSPUR_GATES
    $display("twin_cycles_differ = %0d", twin_cycles_differ);
`endif
    if (u_analog.failures - excused != 0) begin
      failures++;
      $display("FAIL model_assertions: %0d broken outside the oscillator step", u_analog.failures - excused);
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
