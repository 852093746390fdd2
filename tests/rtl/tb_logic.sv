// Self-checking testbench of nukspur_core in Icarus.
`timescale 1ps / 1ps

module tb_logic;

  localparam int  T_REF      = 10000;
  localparam int  T_FREE     = 9170;
  localparam int  MAX_OFFSET = 450;
  localparam int  HIGH_MID    = 1075;   // ck_fb falls 850 to 1300 ps after it rises
  localparam int  HIGH_SPREAD = 225;
  localparam longint M       = 64'd1 << 21;
  localparam real TWO_PI     = 6.283185307179586;

  // DUT
  logic        ck_ref, ck_fb, rst_n;
  logic [25:0] fcw_in;
  logic        fcw_write;
  logic        fcw_busy;
  logic [5:0]  amp;
  logic [7:0]  theta;
  logic        cal_dither;
  logic [3:0]  mod;
  logic [6:0]  dac;

  nukspur_core dut (.*);

  // CHECK GROUPS
  string  group_name  [128];
  longint group_count [128];
  longint group_fails [128];
  int     groups = 0;

  function automatic int new_group(input string name);
    group_name[groups]  = name;
    group_count[groups] = 0;
    group_fails[groups] = 0;
    groups++;
    return groups - 1;
  endfunction

  task automatic pass(input int g);
    group_count[g]++;
  endtask

  task automatic fail(input int g, input string what);
    group_count[g]++;
    group_fails[g]++;
    if (group_fails[g] <= 5) $display("FAIL %s at %0t ps: %s", group_name[g], $time, what);
  endtask

  int g_known, g_reset_value, g_table, g_dac, g_phase, g_phase_lsb, g_land, g_busy, g_ignored;

  // CLOCKS
  // In lock mode ck_fb edge k lies within MAX_OFFSET of ck_ref edge k, on either side.
  bit     locked_mode = 1;
  int     offset_seed = 20261;
  int     high_seed   = 7717;
  int     high_time;
  longint fb_index    = -1;

  initial begin
    ck_ref = 0;
    forever #(T_REF / 2) ck_ref = ~ck_ref;
  end

  function automatic longint ref_edge();
    return ($time - T_REF / 2) / T_REF;
  endfunction

  initial begin : fb_clock
    longint k;
    longint target;
    ck_fb = 0;
    k = 0;
    forever begin
      if (locked_mode) begin
        do begin
          target = k * T_REF + T_REF / 2 + $random(offset_seed) % (MAX_OFFSET + 1);
          k++;
        end while (target <= $time + 1000);
        #(target - $time);
        fb_index = k - 1;
      end else begin
        #(T_FREE - HIGH_MID);
        fb_index = -1;
      end
      high_time = locked_mode ? HIGH_MID + $random(high_seed) % (HIGH_SPREAD + 1) : HIGH_MID;
      ck_fb = 1;
      #(high_time) ck_fb = 0;
      if (!locked_mode) k = $time / T_REF + 1;
    end
  end

  // KNOWN OUTPUTS
  always @(ck_ref or ck_fb) begin
    #1;
    if ((^{mod, dac, fcw_busy}) !== 1'bx) pass(g_known);
    else fail(g_known, $sformatf("mod %b dac %b", mod, dac));
  end

  // FCW WRITES AND LANDING
  // A write is taken on the rising ck_ref edge where fcw_busy is low. Both accumulators must
  // take the new FCW in the reference cycle of the third rising ck_ref edge after it, the MASH
  // on the falling ck_fb edge of that cycle.
  longint write_index = -1;
  longint land_ref    = -1;
  longint land_fb     = -1;
  int     busy_max    = 0;

  always @(posedge ck_ref)
    if (rst_n && fcw_write && !fcw_busy) write_index <= ref_edge();

  always @(posedge ck_ref) if (dut.u_pattern.apply) land_ref <= ref_edge();
  always @(negedge ck_fb)  if (dut.u_mash.load)     land_fb  <= fb_index;

  task automatic write_fcw(input logic [25:0] value);
    int waited;
    @(negedge ck_ref);
    while (fcw_busy) @(negedge ck_ref);
    fcw_in    = value;
    fcw_write = 1;
    @(negedge ck_ref);
    fcw_write = 0;
    waited = 0;
    while (fcw_busy && waited < 20) begin
      @(negedge ck_ref);
      waited++;
    end
    if (waited > busy_max) busy_max = waited;
    if (!fcw_busy) pass(g_busy);
    else fail(g_busy, $sformatf("fcw_busy still high %0d cycles after a write", waited));
    if (locked_mode) begin
      if (land_ref == write_index + 3) pass(g_land);
      else fail(g_land, $sformatf("pattern took FCW at edge %0d, write at %0d",
                                  land_ref, write_index));
      if (land_fb == write_index + 3) pass(g_land);
      else fail(g_land, $sformatf("MASH took FCW at edge %0d, write at %0d",
                                  land_fb, write_index));
    end
  endtask

  // PHASE MATCH
  // The MASH's first accumulator holds the accumulated FCW/2 plus the current dither bit,
  // so its low 20 bits less that bit must equal the pattern's phase.
  bit phase_check = 0;

  always @(negedge ck_ref) begin
    logic [20:0] acc1;
    logic [19:0] mean_phase;
    logic [19:0] gap;
    #1;
    if (phase_check && locked_mode && rst_n) begin
      acc1       = dut.u_mash.acc1;
      mean_phase = 20'(acc1 - 21'(dut.u_mash.dither_bit_prev));
      gap        = dut.u_pattern.phase - acc1[19:0];
      if (dut.u_pattern.phase == mean_phase) pass(g_phase);
      else fail(g_phase, $sformatf("phase %h, MASH %h", dut.u_pattern.phase, mean_phase));
      if (gap == 20'd0 || gap == 20'hFFFFF) pass(g_phase_lsb);
      else fail(g_phase_lsb, $sformatf("phase %h, 2 acc1 %h", dut.u_pattern.phase, acc1[19:0]));
    end
  end

  // DAC CODE
  // The reference rounds A sin in real arithmetic, away from the table.
  // The code takes amp at its own edge and theta at the edge before, where the table was read.
  logic [5:0] amp_at_edge;
  logic [7:0] theta_at_edge;
  logic [7:0] theta_at_table;

  always @(posedge ck_ref) begin
    amp_at_edge    = amp;
    theta_at_edge  = theta_at_table;
    theta_at_table = theta;
  end

  function automatic logic [6:0] dac_reference(input logic [19:0] phase, input logic [5:0] a,
                                               input logic [7:0] t);
    logic [7:0] index;
    real        value;
    int         magnitude;
    index     = phase[19:12] + t;
    value     = a * $sin(TWO_PI * index / 256.0);
    magnitude = $rtoi((value < 0.0 ? -value : value) + 0.5);
    return {value < 0.0 && magnitude != 0, 6'(magnitude)};
  endfunction

  longint dac_checked = 0;
  int     dac_low = 0, dac_high = 0;

  always @(negedge ck_ref) begin
    logic [6:0] expect_code;
    int         signed_code;
    #1;
    if (rst_n && dut.u_pattern.running) begin
      expect_code = dac_reference(dut.u_pattern.phase, amp_at_edge, theta_at_edge);
      if (dac == expect_code) pass(g_dac);
      else fail(g_dac, $sformatf("dac %b, expected %b (phase %h, A %0d, theta %0d)",
                                 dac, expect_code, dut.u_pattern.phase, amp_at_edge,
                                 theta_at_edge));
      signed_code = dac[6] ? -int'(dac[5:0]) : int'(dac[5:0]);
      if (signed_code < dac_low)  dac_low  = signed_code;
      if (signed_code > dac_high) dac_high = signed_code;
      dac_checked++;
    end
  end

  // MASH WINDOW
  // Over a window every N is summed in 2^-21 units against FCW/2. The accumulated error must
  // equal, exactly, what the first accumulator, the dither bit and the second carry moved
  // since the window opened, and stay within the bound, so the mean is exact. Both dithers'
  // running sums are tracked too. The MASH moves on the falling ck_fb edge, so the window
  // reads it on the rising edge, where mod holds the ratio the chain is given.
  typedef struct packed {
    longint acc1;
    longint dither_bit;
    longint c2;
  } mash_state_t;

  mash_state_t state_now, state_before, state_start;
  bit          window = 0;
  bit          window_open;
  int          g_window_exact;
  logic [25:0] window_fcw;
  longint      window_cycles, window_error, window_error_max;
  longint      bound;
  int          n_low, n_high;
  longint      acc2_low, acc2_high;
  longint      bit_sum, bit_sum_max, bit_moves, word_sum, word_sum_max;
  int          g_window_mean, g_window_range, g_window_bit, g_window_word;
  int          g_lock_range, g_acc2;

  always @(posedge ck_fb) begin
    int     n;
    longint d_word;
    longint moved;
    state_before         = state_now;
    state_now.acc1       = dut.u_mash.acc1;
    state_now.dither_bit = dut.u_mash.dither_bit_prev;
    state_now.c2         = dut.u_mash.c2_prev;
    if (window) begin
      if (!window_open) begin
        state_start = state_before;
        window_open = 1;
      end
      n = mod + 16;
      window_cycles++;
      window_error += n * M - longint'(window_fcw);
      moved = state_start.acc1 - state_now.acc1 + state_now.dither_bit - state_start.dither_bit
            + M * (state_now.c2 - state_start.c2);
      if (window_error == moved) pass(g_window_exact);
      else fail(g_window_exact, $sformatf("accumulated error %0d, state moved %0d",
                                          window_error, moved));
      if (window_error > window_error_max)  window_error_max = window_error;
      if (-window_error > window_error_max) window_error_max = -window_error;
      if (window_error <= bound && -window_error <= bound) pass(g_window_mean);
      else fail(g_window_mean, $sformatf("accumulated error %0d after %0d cycles",
                                         window_error, window_cycles));
      if (n < n_low)  n_low  = n;
      if (n > n_high) n_high = n;
      if (longint'(dut.u_mash.acc2) < acc2_low)  acc2_low  = dut.u_mash.acc2;
      if (longint'(dut.u_mash.acc2) > acc2_high) acc2_high = dut.u_mash.acc2;
      bit_sum += int'(dut.u_mash.dither_bit) - int'(dut.u_mash.dither_bit_prev);
      if (dut.u_mash.dither_bit != dut.u_mash.dither_bit_prev) bit_moves++;
      if (bit_sum > bit_sum_max)  bit_sum_max = bit_sum;
      if (-bit_sum > bit_sum_max) bit_sum_max = -bit_sum;
      d_word = longint'(dut.u_mash.dither_word) - longint'(dut.u_mash.dither_word_prev);
      word_sum += d_word;
      if (word_sum > word_sum_max)  word_sum_max = word_sum;
      if (-word_sum > word_sum_max) word_sum_max = -word_sum;
    end
  end

  task automatic run_window(input string name, input logic [25:0] value, input bit cal,
                            input longint cycles, input int low, input int high);
    real mean_error;
    cal_dither = cal;
    write_fcw(value);
    repeat (4) @(negedge ck_ref);

    g_window_exact = new_group({"mash exact mean ", name});
    g_window_mean  = new_group({"mash bounded error ", name});
    g_window_range = new_group({"mash range ", name});
    g_window_bit   = new_group({"dither sum ", name});
    g_window_word  = new_group({"word dither sum ", name});
    if (!cal) begin
      g_lock_range = new_group({"lock range 22 to 26 ", name});
      g_acc2       = new_group({"acc2 inside (-2, 2) ", name});
    end
    window_fcw       = value;
    window_cycles    = 0;
    window_error     = 0;
    window_error_max = 0;
    bound            = 4 * M;
    n_low = 99; n_high = 0;
    acc2_low = 0; acc2_high = 0;
    bit_sum = 0; bit_sum_max = 0; bit_moves = 0; word_sum = 0; word_sum_max = 0;
    // The window opens and closes between rising ck_fb edges, away from its own monitor.
    @(negedge ck_fb);
    window_open = 0;
    window      = 1;
    while (window_cycles < cycles) @(negedge ck_fb);
    window = 0;

    if (n_low >= low && n_high <= high) pass(g_window_range);
    else fail(g_window_range, $sformatf("N from %0d to %0d, allowed %0d to %0d",
                                        n_low, n_high, low, high));
    if (n_low <= low + 1 && n_high >= high - 1) pass(g_window_range);
    else fail(g_window_range, $sformatf("N from %0d to %0d, should come near %0d and %0d",
                                        n_low, n_high, low, high));
    if (!cal) begin
      if (n_low >= 22 && n_high <= 26) pass(g_lock_range);
      else fail(g_lock_range, $sformatf("N from %0d to %0d in lock", n_low, n_high));
      if (acc2_low > -2 * M && acc2_high < 2 * M) pass(g_acc2);
      else fail(g_acc2, $sformatf("acc2 from %0d to %0d", acc2_low, acc2_high));
    end
    if (bit_sum_max <= 1) pass(g_window_bit);
    else fail(g_window_bit, $sformatf("LSB dither running sum reached %0d", bit_sum_max));
    if (bit_moves > cycles * 45 / 100 && bit_moves < cycles * 55 / 100) pass(g_window_bit);
    else fail(g_window_bit, $sformatf("LSB dither moved on %0d of %0d cycles", bit_moves, cycles));
    if (word_sum_max < M) pass(g_window_word);
    else fail(g_window_word, $sformatf("word dither running sum reached %0d", word_sum_max));
    if (word_sum_max > M / 4) pass(g_window_word);
    else fail(g_window_word, $sformatf("word dither running sum peaked at only %0d", word_sum_max));
    mean_error = real'(window_error) / real'(window_cycles);
    $display("case %-20s cycles %6d  N %0d to %0d  mean error %8.3f (2^-21)  peak error %0.3f N  acc2 %0.3f to %0.3f",
             name, window_cycles, n_low, n_high, mean_error, real'(window_error_max) / real'(M),
             real'(acc2_low) / real'(M), real'(acc2_high) / real'(M));
  endtask

  // SEQUENCE
  int     failures, passed;
  logic [25:0] first;

  initial begin
    g_known       = new_group("known outputs");
    g_reset_value = new_group("reset values");
    g_table       = new_group("sine table");
    g_dac         = new_group("dac code");
    g_phase       = new_group("phase equals MASH mean phase");
    g_phase_lsb   = new_group("phase within 1 LSB of 2 acc1");
    g_land        = new_group("FCW lands on one cycle");
    g_busy        = new_group("handshake completes");
    g_ignored     = new_group("write while busy ignored");

    rst_n      = 0;
    fcw_in     = '0;
    fcw_write  = 0;
    amp        = 0;
    theta      = 0;
    cal_dither = 0;

    // Reset values
    #1;
    if (mod == 4'd7 && dac == 7'd0) pass(g_reset_value);
    else fail(g_reset_value, $sformatf("mod %b dac %b in reset", mod, dac));
    #37123 rst_n = 1;

    // Sine table
    for (int k = 0; k < 256; k++) begin
      real s;
      int  entry;
      s = $sin(TWO_PI * k / 256.0);
      entry = $rtoi((s < 0.0 ? -s : s) * 16384.0 + 0.5);
      if (dut.u_pattern.sine_table[k] == entry) pass(g_table);
      else fail(g_table, $sformatf("entry %0d is %0d, expected %0d",
                                   k, dut.u_pattern.sine_table[k], entry));
    end

    // MASH cases in lock
    phase_check = 1;
    amp   = 40;
    theta = 0;
    run_window("47+1/64",        {6'd47, 20'h04000}, 0, 100000, 22, 26);
    run_window("46.0",           {6'd46, 20'h00000}, 0, 100000, 22, 26);
    run_window("46+1/1024",      {6'd46, 20'h00400}, 0, 100000, 22, 26);
    run_window("47.5",           {6'd47, 20'h80000}, 0, 100000, 22, 26);
    run_window("47+511/1024",    {6'd47, 20'h7FC00}, 0, 100000, 22, 26);
    run_window("48.0",           {6'd48, 20'h00000}, 0, 100000, 22, 26);
    run_window("46+2^-20",       {6'd46, 20'h00001}, 0, 20000,  22, 26);
    run_window("48-2^-20",       {6'd47, 20'hFFFFF}, 0, 20000,  22, 26);
    run_window("46.73",          {6'd46, 20'hBB1C3}, 0, 20000,  22, 26);
    run_window("47+1/64 cal",    {6'd47, 20'h04000}, 1, 100000, 20, 27);
    run_window("46.33 cal",      {6'd46, 20'h55555}, 1, 20000,  20, 27);
    run_window("48.0 cal",       {6'd48, 20'h00000}, 1, 20000,  20, 28);
    cal_dither = 0;

    // DAC sweep: one index step a cycle, every amplitude, several phases
    write_fcw({6'd47, 20'h01000});
    for (int a = 0; a < 64; a++) begin
      @(negedge ck_ref);
      #2;
      amp   = 6'(a);
      theta = 8'(a * 37);
      repeat (256) @(negedge ck_ref);
    end
    $display("dac code range %0d to %0d over %0d cycles", dac_low, dac_high, dac_checked);

    // Write while busy
    first = {6'd46, 20'h3C3C3};
    @(negedge ck_ref);
    while (fcw_busy) @(negedge ck_ref);
    fcw_in = first;
    fcw_write = 1;
    @(negedge ck_ref);
    fcw_in = {6'd47, 20'h12345};
    @(negedge ck_ref);
    fcw_write = 0;
    while (fcw_busy) @(negedge ck_ref);
    repeat (5) @(negedge ck_ref);
    if (dut.fcw == first) pass(g_ignored);
    else fail(g_ignored, $sformatf("FCW %h after a write while busy", dut.fcw));
    repeat (1000) @(negedge ck_ref);

    // Free-running ck_fb
    phase_check = 0;
    locked_mode = 0;
    run_window("47.25 free ck_fb", {6'd47, 20'h40000}, 0, 20000, 22, 26);

    // Reset in mid-run
    @(negedge ck_fb);
    #1234 rst_n = 0;
    #1;
    if (mod == 4'd7 && dac == 7'd0) pass(g_reset_value);
    else fail(g_reset_value, $sformatf("mod %b dac %b in reset", mod, dac));
    repeat (3) @(posedge ck_ref);
    #3210 rst_n = 1;
    locked_mode = 1;
    phase_check = 1;
    run_window("47+1/64 after reset", {6'd47, 20'h04000}, 0, 20000, 22, 26);

    // SUMMARY
    $display("fcw_busy stayed high for at most %0d cycles after a write", busy_max + 1);
    failures = 0;
    passed   = 0;
    for (int g = 0; g < groups; g++) begin
      $display("%-34s %9d checks %6d failed", group_name[g], group_count[g], group_fails[g]);
      if (group_fails[g] == 0 && group_count[g] > 0) passed++;
      else failures++;
    end
    $display("%0d passed, %0d failed", passed, failures);
    // Run under vvp -N, so that $stop ends the run with exit status 1 and prints nothing after
    // the summary.
    if (failures != 0) $stop(0);
    $finish(0);
  end

endmodule
