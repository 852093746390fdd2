// Self-checking testbench of nukspur_logic's control: band search, phase alignment, lock, reload, SAR and cal_sat.
`timescale 1ps / 1ps

module tb_control;

  localparam int  T_REF   = 10000;
  localparam real F_REF   = 100.0e6;
  localparam real TWO_PI  = 6.283185307179586;
  localparam real F_BAND  = 4.70e9;     // band 16 at the preset voltage
  localparam real F_STEP  = 37.6e6;     // one band, 0.8 %
  localparam real VINT    = 37.1;       // V_int in ladder steps
  localparam int  RUN_DELAY = 1700;     // divcnt's gate delay

  // DUT
  logic        rst_n;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic        locked, cal_sat;
  logic        ck_ref, ck_fb, ck_cnt;
  logic [4:0]  cnt_low;
  logic        early, vcmp;
  logic [4:0]  band;
  logic [3:0]  mod;
  logic [6:0]  dac;
  logic [5:0]  vpre;
  logic [3:0]  vfine;
  logic        preset, cp_en, cnt_en;
  logic [1:0]  pump_trim;

  nukspur_logic dut (.*);

  // CHECK GROUPS
  string group_name  [32];
  int    group_count [32];
  int    group_fails [32];
  int    groups = 0;

  function automatic int new_group(input string name);
    group_name[groups]  = name;
    group_count[groups] = 0;
    group_fails[groups] = 0;
    groups++;
    return groups - 1;
  endfunction

  task automatic check(input int g, input bit ok, input string what);
    group_count[g]++;
    if (!ok) begin
      group_fails[g]++;
      if (group_fails[g] <= 5) $display("FAIL %s at %0t ps: %s", group_name[g], $time, what);
    end
  endtask

  // REFERENCE CLOCK
  initial begin
    ck_ref = 0;
    forever #(T_REF / 2) ck_ref = ~ck_ref;
  end

  function automatic real band_frequency(input int k);
    return F_BAND + (16 - k) * F_STEP;
  endfunction

  // FEEDBACK CLOCK
  // FREE runs the chain from the oscillator at the current band with the MASH's ratio, as in
  // the open loop. LOCK puts edge k within +-425 ps of reference edge k, half from a sawtooth
  // at the channel's offset and half from a seeded uniform jitter. SLOW runs 1 % long.
  typedef enum {FREE, LOCK, SLOW} fb_mode_t;

  fb_mode_t fb_mode   = FREE;
  real      offset_f  = 1.0 / 1024.0;
  int       fb_seed   = 4242;
  int       high_seed = 777;

  initial begin : fb_clock
    real    next;
    real    saw;
    longint k;
    int     n;
    ck_fb = 0;
    next  = 3000.0;
    k     = 0;
    forever begin
      case (fb_mode)
        LOCK: begin
          do begin
            k++;
            saw  = offset_f * k - $floor(offset_f * k);
            next = k * T_REF + T_REF / 2 + 212.5 * (2.0 * saw - 1.0)
                 + 212.5 * (($urandom(fb_seed) % 2001) / 1000.0 - 1.0);
          end while (next <= $realtime + 2000.0);
        end
        SLOW: begin
          next = next + 1.01 * T_REF;
          k    = longint'($floor(next / T_REF));
        end
        default: begin
          n    = 16 + mod;
          next = next + 2.0 * n / band_frequency(band) * 1.0e12;
          k    = longint'($floor(next / T_REF));
        end
      endcase
      #(next - $realtime);
      ck_fb = 1;
      #(850 + $urandom(high_seed) % 451) ck_fb = 0;
    end
  end

  // DIVCNT
  // Counts rising edges of the divide-by-two output while its delayed gate is open.
  logic       run;
  logic [4:0] count;

  assign cnt_low = count;
  assign ck_cnt  = count[4];

  always @(cnt_en) run <= #(RUN_DELAY) cnt_en;

  initial begin : counter
    real next;
    count = 0;
    forever begin
      @(posedge run);
      next = $realtime;
      while (run) begin
        next = next + 2.0e12 / band_frequency(band);
        #(next - $realtime);
        if (run) count = count + 5'd1;
      end
    end
  end

  // COMPARATOR
  // V_int sits at VINT ladder steps. While the DAC runs, the residue of the DAC code against a
  // coupling of coupling_amp at coupling_theta moves it, and a seeded noise of +-noise steps is
  // added. vcmp is latched 2 ns after each rising ck_ref edge.
  real coupling_amp   = 0.0;
  real coupling_theta = 0.0;   // 2 pi / 256 units
  real residue_gain   = 0.0;   // ladder steps per DAC LSB
  real noise          = 0.0;
  int  noise_seed     = 99;

  always @(posedge ck_ref) begin
    real phi, residue, level, threshold;
    int  signed_code;
    #2000;
    phi         = dut.u_pattern.phase / 1048576.0;
    signed_code = dac[6] ? -int'(dac[5:0]) : int'(dac[5:0]);
    residue     = signed_code - coupling_amp * $sin(TWO_PI * (phi + coupling_theta / 256.0));
    level       = VINT + residue_gain * residue + noise * (($urandom(noise_seed) % 2001) / 1000.0 - 1.0);
    threshold   = vpre + vfine / 16.0;
    vcmp        = level > threshold;
  end

  assign early = 1'b0;

  // REGISTER ACCESS
  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
    @(negedge ck_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1;
    @(negedge ck_ref);
    reg_we    = 0;
  endtask

  task automatic read_register(input logic [4:0] address, output logic [15:0] value);
    @(negedge ck_ref);
    reg_addr = address;
    #1;
    value = reg_rdata;
  endtask

  task automatic write_fcw(input logic [25:0] value);
    write_register(5'h02, value[15:0]);
    write_register(5'h03, {6'b0, value[25:16]});
  endtask

  function automatic logic [25:0] fcw_code(input real fcw);
    return 26'($rtoi(fcw * 1048576.0 + 0.5));
  endfunction

  // Waits for the sequencer to reach a state, or gives up after a number of cycles.
  task automatic wait_state(input int state, input int limit, output int cycles);
    cycles = 0;
    while (dut.u_sequencer.state != state && cycles < limit) begin
      @(posedge ck_ref);
      cycles++;
    end
  endtask

  // Gives a command and waits for the sequencer to leave RUN and come back.
  task automatic command_and_run(input logic [15:0] command, input int limit, output int cycles);
    write_register(5'h00, command);
    cycles = 0;
    while (dut.u_sequencer.state == 8 && cycles < 20) begin
      @(posedge ck_ref);
      cycles++;
    end
    wait_state(8, limit, cycles);
  endtask

  // LOCK COUNTERS
  int lock_falls = 0;

  always @(negedge locked) if (rst_n) lock_falls++;

  // PHASE MATCH
  // After a reload the pattern's phase must equal the MASH's 2 acc1 less the dither bit.
  bit phase_watch = 0;
  int phase_equal, phase_differ;

  always @(negedge ck_ref) begin
    #1;
    if (phase_watch) begin
      if (dut.u_pattern.phase == dut.u_mash.phase) phase_equal++;
      else phase_differ++;
    end
  end

  // Follows the loop: open while cp_en is low, locked to the reference once it closes.
  bit follow_loop = 0;

  always @(cp_en) if (follow_loop) begin
    if (cp_en) fb_mode = LOCK;
    else       fb_mode = FREE;
  end

  int g_band, g_trials, g_align, g_lock, g_hold, g_loss, g_reload, g_sar, g_rescale, g_sat, g_lms, g_servo;

  // PHASE AT THE CLOSE
  // The pumps must come on while ck_ref is low, with the last free-running feedback edge near a reference edge.
  // Rising ck_ref edges fall at T_REF/2 + k T_REF.
  real last_fb    = 0.0;
  real fb_at_close;
  int  closes     = 0;

  always @(posedge ck_fb) last_fb = $realtime;

  always @(posedge cp_en) if (follow_loop && rst_n) begin
    fb_at_close = last_fb - T_REF / 2 - T_REF * $floor((last_fb - T_REF / 2) / T_REF + 0.5);
    closes++;
    check(g_align, !ck_ref, "cp_en rose while ck_ref was high");
    check(g_align, fb_at_close > -1500.0 && fb_at_close < 1500.0,
          $sformatf("feedback edge %.0f ps from its reference edge when the loop closed", fb_at_close));
  end

  // CASES

  task automatic cold_start(input real fcw, input int expect_band, input string name);
    int          cycles;
    int          expect_count;
    logic [15:0] value;
    offset_f = fcw / 2.0 - $floor(fcw / 2.0);
    write_fcw(fcw_code(fcw));
    follow_loop = 1;
    fb_mode     = FREE;
    write_register(5'h00, 16'h0001);
    wait_state(4, 200, cycles);    // SEARCH
    wait_state(5, 2000, cycles);   // CLOSE
    check(g_band, cycles < 2000, $sformatf("%s: search did not end", name));
    check(g_band, band == 5'(expect_band),
          $sformatf("%s: band %0d, expected %0d (f_target %.4f GHz)", name, band, expect_band,
                    fcw * F_REF / 1.0e9));
    read_register(5'h0C, value);
    expect_count = $rtoi(band_frequency(band) / 2.0 * 48.0 / F_REF);
    check(g_trials, int'(value) >= expect_count - 1 && int'(value) <= expect_count + 1,
          $sformatf("%s: chosen band counted %0d, model %0d", name, value, expect_count));
    for (int i = 0; i < 5; i++) begin
      int c;
      c = dut.u_search.trial_count[i];
      check(g_trials, c > 900 && c < 1400, $sformatf("%s: trial %0d counted %0d", name, i, c));
    end
    $display("case %-28s band %2d  chosen count %0d  trials %0d %0d %0d %0d %0d", name, band, value,
             dut.u_search.trial_count[0], dut.u_search.trial_count[1], dut.u_search.trial_count[2],
             dut.u_search.trial_count[3], dut.u_search.trial_count[4]);
  endtask

  int          cycles, falls_before;
  logic [15:0] value;
  real         expect_amp, expect_theta, f_bin, got_amp, got_theta, turn;

  function automatic real wrap_turn(input real x);
    return x - $floor(x + 0.5);
  endfunction

  initial begin
    g_band    = new_group("band search picks the nearer band");
    g_trials  = new_group("trial counts");
    g_align   = new_group("loop closes near phase coincidence");
    g_lock    = new_group("lock declared after four windows");
    g_hold    = new_group("lock held 10,000 windows");
    g_loss    = new_group("lock lost on a 1 % error");
    g_reload  = new_group("phase reload after a search");
    g_sar     = new_group("SAR captures the V_int code");
    g_rescale = new_group("hop rescale of A and theta");
    g_sat     = new_group("cal_sat and its clamp");
    g_lms     = new_group("sign-LMS converges");
    g_servo   = new_group("fine threshold servo");

    rst_n     = 0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 0;
    #25300 rst_n = 1;
    repeat (20) @(posedge ck_ref);

    // LOCK DETECTION, MANUAL MODE
    fb_mode  = LOCK;
    offset_f = 1.0 / 1024.0;
    write_register(5'h00, 16'h0018);   // manual, cp_en
    cycles = 0;
    while (!locked && cycles < 1000) begin
      @(posedge ck_ref);
      cycles++;
    end
    check(g_lock, locked && cycles >= 128 && cycles <= 170,
          $sformatf("locked after %0d cycles, expected 128 to 170", cycles));
    $display("lock declared %0d cycles after the enable", cycles);

    falls_before = lock_falls;
    repeat (10000 * 32) @(posedge ck_ref);
    check(g_hold, locked && lock_falls == falls_before,
          $sformatf("|F| = 1/1024: %0d losses of lock", lock_falls - falls_before));
    offset_f = 0.5;
    falls_before = lock_falls;
    repeat (10000 * 32) @(posedge ck_ref);
    check(g_hold, locked && lock_falls == falls_before,
          $sformatf("|F| = 1/2: %0d losses of lock", lock_falls - falls_before));

    fb_mode = SLOW;
    cycles = 0;
    while (locked && cycles < 1000) begin
      @(posedge ck_ref);
      cycles++;
    end
    check(g_loss, !locked && cycles >= 60 && cycles <= 250,
          $sformatf("1 %% slow: lock lost after %0d cycles, expected 60 to 250", cycles));
    $display("1 %% error: lock lost %0d cycles after the error began", cycles);
    write_register(5'h00, 16'h0000);

    // COLD START, RELOAD AND SAR
    phase_equal = 0; phase_differ = 0;
    cold_start(47.0 + 1.0 / 64.0, 16, "47+1/64");
    // The free-running search leaves the two phases apart; the reload must bring them together.
    check(g_reload, dut.u_pattern.phase != dut.u_mash.phase, "phases already equal before the reload");
    wait_state(8, 5000, cycles);       // RUN
    check(g_reload, cycles < 5000, "no RUN after lock");
    phase_watch = 1;
    repeat (2000) @(posedge ck_ref);
    phase_watch = 0;
    check(g_reload, phase_differ == 0 && phase_equal >= 1999,
          $sformatf("%0d cycles equal, %0d differ after the reload", phase_equal, phase_differ));
    read_register(5'h10, value);
    check(g_sar, value[15] && value[10:5] == 6'd37 && value[4:0] == 5'd16,
          $sformatf("channel 0 codes %h, expected valid, V_int 37, band 16", value));

    // Band boundaries: just below band 15, and either side of the midpoint of 15 and 16
    cold_start((band_frequency(15) - 3.0e6) / F_REF, 15, "3 MHz below band 15");
    cold_start((band_frequency(16) + 0.5 * F_STEP - 10.0e6) / F_REF, 16, "10 MHz below midpoint");
    cold_start((band_frequency(16) + 0.5 * F_STEP + 10.0e6) / F_REF, 15, "10 MHz above midpoint");
    wait_state(8, 5000, cycles);

    // HOP RESCALE AND CAL_SAT
    // Entry 2 (odd integer part, positive offset) holds A = 5.0 and theta 0, referred to F = 0.
    write_register(5'h11, {1'b1, 4'b0, 6'd37, 5'd16});   // channel 1 codes
    write_register(5'h04, 16'd1);
    write_register(5'h1C, 16'd320);
    write_register(5'h1D, 16'd0);
    write_fcw(fcw_code(47.125));
    offset_f = 47.125 / 2.0 - $floor(47.125 / 2.0);
    command_and_run(16'h0002, 2000, cycles);
    check(g_rescale, cycles < 2000, "hop did not return to RUN");
    f_bin        = (16.5) / 128.0;
    expect_amp   = 5.0 * $sqrt(1.0 + (f_bin * F_REF / 6.6e6) ** 2);
    turn         = ($atan(f_bin * F_REF / 6.6e6) + TWO_PI * f_bin * F_REF * 1.0e-9) / TWO_PI
                 + 47.125 * F_REF * 0.5e-9;
    read_register(5'h07, value);
    got_amp = value / 64.0;
    read_register(5'h08, value);
    got_theta = value / 65536.0;
    check(g_rescale, got_amp > expect_amp - 0.05 && got_amp < expect_amp + 0.05,
          $sformatf("A %.3f, expected %.3f", got_amp, expect_amp));
    check(g_rescale, wrap_turn(got_theta - turn) > -0.001 && wrap_turn(got_theta - turn) < 0.001,
          $sformatf("theta %.4f turn, expected %.4f", got_theta, turn - $floor(turn)));
    check(g_sat, !cal_sat, "cal_sat high at A = 10.7");
    $display("hop to 47.125: A %.3f (expected %.3f), theta %.4f turn (expected %.4f)", got_amp,
             expect_amp, got_theta, turn - $floor(turn));

    // A = 40 referred to F = 0 needs 85 at 1/8, beyond the DAC
    write_register(5'h1C, 16'd2560);
    write_register(5'h12, {1'b1, 4'b0, 6'd37, 5'd16});
    write_register(5'h04, 16'd2);
    write_fcw(fcw_code(47.0 + 1.0 / 8.0 + 1.0 / 1048576.0));
    command_and_run(16'h0002, 2000, cycles);
    read_register(5'h07, value);
    check(g_sat, value == 16'hFFF && cal_sat,
          $sformatf("|F| = 1/8, A_norm 40: A %h, cal_sat %b, expected FFF and 1", value, cal_sat));

    // The same entry at |F| = 1/2 asks for 7.6 times as much, clamped without the flag
    write_register(5'h13, {1'b1, 4'b0, 6'd37, 5'd16});
    write_register(5'h04, 16'd3);
    write_fcw(fcw_code(47.5));
    offset_f = 47.5 / 2.0 - $floor(47.5 / 2.0);
    command_and_run(16'h0002, 2000, cycles);
    read_register(5'h07, value);
    check(g_sat, value == 16'hFFF && !cal_sat,
          $sformatf("|F| = 1/2, A_norm 40: A %h, cal_sat %b, expected FFF and 0", value, cal_sat));

    // SIGN-LMS
    // Back to 47 + 1/64 on channel 0. A coupling of 30 LSB at the current theta must pull A
    // there, and the threshold must leave 37.5 for V_int's 37.1.
    write_register(5'h04, 16'd0);
    write_fcw(fcw_code(47.0 + 1.0 / 64.0));
    offset_f = (47.0 + 1.0 / 64.0) / 2.0 - $floor((47.0 + 1.0 / 64.0) / 2.0);
    command_and_run(16'h0002, 2000, cycles);
    write_register(5'h07, 16'd0);
    read_register(5'h08, value);
    coupling_amp   = 30.0;
    coupling_theta = value / 256.0;
    residue_gain   = 0.02;
    noise          = 0.8;
    // The dead band holds A once the residue's correlation is within four standard deviations of
    // noise alone, about 8 LSB here for blocks of 1024 and 2 LSB for blocks of 16,384.
    write_register(5'h0A, {8'd40, 4'd6, 4'd2});    // 40 blocks of 1024 cycles, 1 LSB steps
    command_and_run(16'h0004, 40 * 1024 + 500, cycles);
    write_register(5'h0A, {8'd16, 4'd5, 4'd6});    // 16 blocks of 16,384 cycles, 1/2 LSB steps
    command_and_run(16'h0004, 16 * 16384 + 500, cycles);
    read_register(5'h07, value);
    got_amp = value / 64.0;
    check(g_lms, got_amp > 27.0 && got_amp < 33.0 && !cal_sat,
          $sformatf("A %.2f after calibration against 30, cal_sat %b", got_amp, cal_sat));
    check(g_servo, {vpre, vfine} >= 10'd590 && {vpre, vfine} <= 10'd597,
          $sformatf("threshold %0d + %0d/16, expected near %.2f", vpre, vfine, VINT));
    $display("LMS against 30 LSB: A %.2f, threshold %0d + %0d/16", got_amp, vpre, vfine);

    // Noise alone must leave A at zero
    coupling_amp = 0.0;
    write_register(5'h07, 16'd0);
    write_register(5'h0A, {8'd40, 4'd6, 4'd2});
    command_and_run(16'h0004, 40 * 1024 + 500, cycles);
    read_register(5'h07, value);
    check(g_lms, value == 16'd0 && !cal_sat,
          $sformatf("A %.2f LSB after calibration on noise alone, expected 0", value / 64.0));

    // A coupling beyond the DAC's range
    coupling_amp = 90.0;
    write_register(5'h0A, {8'd80, 4'd6, 4'd2});
    command_and_run(16'h0004, 80 * 1024 + 500, cycles);
    read_register(5'h07, value);
    check(g_lms, value == 16'hFFF && cal_sat,
          $sformatf("A %h, cal_sat %b against 90 LSB, expected FFF and 1", value, cal_sat));

    // SUMMARY
    begin
      int passed, failed;
      passed = 0;
      failed = 0;
      for (int g = 0; g < groups; g++) begin
        $display("%-40s %6d checks %4d failed", group_name[g], group_count[g], group_fails[g]);
        if (group_fails[g] == 0 && group_count[g] > 0) passed++;
        else failed++;
      end
      $display("%0d passed, %0d failed", passed, failed);
      if (failed != 0) $stop(0);
      $finish(0);
    end
  end

endmodule
