// Dithered MASH 1-1 that sets the moduli of the 2/3 chain on the falling edge of ck_fb.
module nukspur_mash #(
  parameter logic [25:0] FCW_RESET = 26'd47 << 20,
  parameter int          N_LOW     = 22,   // lock range of the chain
  parameter int          N_HIGH    = 26
) (
  input  logic        ck_fb,
  input  logic        rst_n,
  input  logic [25:0] fcw,         // FCW, read here as FCW/2 with 21 fraction bits
  input  logic        load,
  input  logic        cal_dither,  // N not limited
  output logic [3:0]  mod,
  output logic [19:0] phase        // 2 acc1 less the dither bit, phi_R,frac as the MASH sees it
);

  localparam int FRAC = 21;
  localparam logic signed [7:0] LOW  = 8'(N_LOW);
  localparam logic signed [7:0] HIGH = 8'(N_HIGH);
  localparam logic [30:0] BIT_SEED  = 31'h2A5C_1F37;
  localparam logic [40:0] WORD_SEED = 41'h0B3_6D2E_95C1;

  // x^31 + x^28 + 1, one step a cycle
  function automatic logic [30:0] bit_lfsr_step(input logic [30:0] s);
    return {s[29:0], s[30] ^ s[27]};
  endfunction

  // x^41 + x^38 + 1, FRAC steps a cycle so that each word is new
  function automatic logic [40:0] word_lfsr_step(input logic [40:0] s);
    logic [40:0] t;
    t = s;
    for (int i = 0; i < FRAC; i++)
      t = {t[39:0], t[40] ^ t[37]};
    return t;
  endfunction

  logic [25:0]          fcw_held;
  logic [25:0]          fcw_now;
  logic                 running;
  logic                 active;
  logic [30:0]          bit_lfsr;
  logic [40:0]          word_lfsr;
  /* verilator lint_off UNUSEDSIGNAL */
  logic                 dither_bit, dither_bit_prev;      // the previous values are read by the testbench
  logic [FRAC-1:0]      dither_word, dither_word_prev;
  /* verilator lint_on UNUSEDSIGNAL */
  /* verilator lint_off UNUSEDSIGNAL */
  logic [FRAC-1:0]      acc1;        // the top bit and acc2's fraction are read by the testbench
  logic signed [FRAC+3:0] acc2;      // leaves [0, 1) in lock
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [FRAC+3:0] acc2_next;
  logic signed [6:0]    c2, c2_prev;
  logic signed [7:0]    n_next;

  typedef struct packed {
    logic signed [7:0] n_next;
    logic signed [6:0] c2;
    logic        [3:0] residue;   // acc2's new integer part
  } ratio_t;

  // INPUT WORD
  assign fcw_now = load ? fcw : fcw_held;
  assign active = running || load;

  // DITHER
  // Both dithers enter first-differenced, so their running sums stay within one word. The
  // word dither runs in lock as well as in calibration.
  assign dither_bit  = active && bit_lfsr[30];
  assign dither_word = active ? word_lfsr[FRAC-1:0] : '0;

  // ACCUMULATORS
  // Both sums are formed a cycle ahead, once for a load in the next cycle and once without, and
  // the load picks one, so no adder lies in front of the ratio logic. The second sum takes
  // acc1 before the first sum rather than after it, which leaves carry2 = acc2's integer part
  // less c1 plus the carry q2 of that sum.
  logic [FRAC-1:0]         acc1_after, acc2_after;      // fraction parts after this cycle
  /* verilator lint_off UNUSEDSIGNAL */
  logic [30:0]             bit_lfsr_next;
  logic [40:0]             word_lfsr_next, word_lfsr_after, word_lfsr_later;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [1:0]       bit_step_next;               // the next cycle's dither bit less its predecessor
  logic signed [22:0]      dither_step_ahead;           // both dithers' first differences, next cycle
  logic signed [22:0]      dither_step_later;
  logic signed [23:0]      fcw_step1, fcw_step2;        // FCW fraction plus this cycle's differences
  logic signed [23:0]      held_step1, held_step2;      // the same with the held FCW
  logic signed [23:0]      fcw_first1, fcw_first2;      // FCW fraction plus this cycle's next dither
  logic signed [23:0]      ahead1_held, ahead1_load, ahead2_held, ahead2_load;
  logic [FRAC-1:0]         lead1_held, lead1_load, lead2_held, lead2_load;
  logic signed [2:0]       lead_c1_held, lead_c1_load, lead_q2_held, lead_q2_load;

  assign acc1_after = load ? lead1_load : lead1_held;
  assign acc2_after = load ? lead2_load : lead2_held;

  // The dither, as the DITHER section forms it from the stepped LFSRs. Its first differences
  // are registered two cycles ahead and added to the FCW and the held FCW a cycle ahead, so
  // that each lead sum below adds two or three registers.
  assign bit_lfsr_next   = bit_lfsr_step(bit_lfsr);
  assign word_lfsr_next  = word_lfsr_step(word_lfsr);
  assign word_lfsr_after = word_lfsr_step(word_lfsr_next);
  assign word_lfsr_later = word_lfsr_step(word_lfsr_after);
  assign bit_step_next   = $signed({1'b0, bit_lfsr[28]}) - $signed({1'b0, bit_lfsr[29]});

  // The differences are written as sums with inverted words, x - y = x + ~y + 1, so that the
  // block holds one adder.
  nukspur_sum #(.WIDTH(23)) u_dither_step (
    .a($signed({22'b0, bit_lfsr[27]})), .b($signed({22'b0, !bit_lfsr[28]})),
    .c($signed({2'b0, word_lfsr_later[FRAC-1:0]})), .d(~$signed({2'b0, word_lfsr_after[FRAC-1:0]})),
    .sum(dither_step_later));

  // The FCW is read here a cycle before the sums use it. It was written at least 9 ns before
  // the first falling ck_fb edge that can see the request in lock, and the constraints bound
  // its path to these registers by 8 ns.
  logic signed [23:0] fcw_step1_next, fcw_step2_next, held_step1_next, held_step2_next;
  logic signed [23:0] fcw_first1_next, fcw_first2_next;

  nukspur_sum #(.TERMS(2)) u_fcw_step1 (
    .a($signed({3'b0, fcw[FRAC-1:0]})), .b(24'(bit_step_next)), .c('0), .d('0), .sum(fcw_step1_next));
  nukspur_sum #(.TERMS(2)) u_fcw_step2 (
    .a($signed({3'b0, fcw[FRAC-1:0]})), .b(24'(dither_step_ahead)), .c('0), .d('0), .sum(fcw_step2_next));
  nukspur_sum #(.TERMS(2)) u_held_step1 (
    .a($signed({3'b0, fcw_now[FRAC-1:0]})), .b(24'(bit_step_next)), .c('0), .d('0), .sum(held_step1_next));
  nukspur_sum #(.TERMS(2)) u_held_step2 (
    .a($signed({3'b0, fcw_now[FRAC-1:0]})), .b(24'(dither_step_ahead)), .c('0), .d('0), .sum(held_step2_next));
  nukspur_sum #(.TERMS(2)) u_fcw_first1 (
    .a($signed({3'b0, fcw[FRAC-1:0]})), .b($signed({23'b0, bit_lfsr[28]})), .c('0), .d('0), .sum(fcw_first1_next));
  nukspur_sum #(.TERMS(3)) u_fcw_first2 (
    .a($signed({3'b0, fcw[FRAC-1:0]})), .b($signed({23'b0, bit_lfsr[28]})),
    .c($signed({3'b0, word_lfsr_after[FRAC-1:0]})), .d('0), .sum(fcw_first2_next));

  always_ff @(negedge ck_fb or negedge rst_n)
    if (!rst_n) begin
      dither_step_ahead <= '0;
      fcw_step1         <= '0;
      fcw_step2         <= '0;
      held_step1        <= '0;
      held_step2        <= '0;
      fcw_first1        <= '0;
      fcw_first2        <= '0;
    end else begin
      dither_step_ahead <= dither_step_later;
      fcw_step1         <= fcw_step1_next;
      fcw_step2         <= fcw_step2_next;
      held_step1        <= held_step1_next;
      held_step2        <= held_step2_next;
      fcw_first1        <= fcw_first1_next;
      fcw_first2        <= fcw_first2_next;
    end

  // Every sum is taken from registers and the load or running flag only selects among them.
  // A load never follows a load, because the handshake waits for the acknowledge, so the sums
  // for a load in the next cycle assume none in this one. Before the first load acc1 and acc2
  // are zero and no dither has entered, so those sums reduce to the FCW and the next dither.
  // The registers above are not read before the first load, which comes many cycles after
  // reset, so their reset values do not matter.
  logic signed [23:0] sum1_after_load, sum1_held, sum1_running;
  logic signed [23:0] sum2_after_load, sum2_held, sum2_running;

  // Each sum is its own block in synthesis. Mapped together, they shared terms and came out
  // about twice as deep as one alone.
  nukspur_sum #(.TERMS(2)) u_sum1_after_load (
    .a(fcw_step1), .b($signed({3'b0, lead1_load})), .c('0), .d('0), .sum(sum1_after_load));
  nukspur_sum #(.TERMS(2)) u_sum1_held (
    .a(held_step1), .b($signed({3'b0, lead1_held})), .c('0), .d('0), .sum(sum1_held));
  nukspur_sum #(.TERMS(2)) u_sum1_running (
    .a(fcw_step1), .b($signed({3'b0, lead1_held})), .c('0), .d('0), .sum(sum1_running));
  nukspur_sum #(.TERMS(3)) u_sum2_after_load (
    .a(fcw_step2), .b($signed({3'b0, lead1_load})), .c($signed({3'b0, lead2_load})), .d('0),
    .sum(sum2_after_load));
  nukspur_sum #(.TERMS(3)) u_sum2_held (
    .a(held_step2), .b($signed({3'b0, lead1_held})), .c($signed({3'b0, lead2_held})), .d('0),
    .sum(sum2_held));
  nukspur_sum #(.TERMS(3)) u_sum2_running (
    .a(fcw_step2), .b($signed({3'b0, lead1_held})), .c($signed({3'b0, lead2_held})), .d('0),
    .sum(sum2_running));


  // The selects are written as gates, because synthesis merges adders in front of a
  // multiplexer into one adder with multiplexed operands, which puts the load back in front.
  function automatic logic signed [23:0] pick(input logic choose_first, input logic signed [23:0] first,
                                              input logic signed [23:0] second);
    return (first & {24{choose_first}}) | (second & {24{!choose_first}});
  endfunction

  assign ahead1_held = pick(load, sum1_after_load, sum1_held);
  assign ahead2_held = pick(load, sum2_after_load, sum2_held);
  assign ahead1_load = pick(running, sum1_running, fcw_first1);
  assign ahead2_load = pick(running, sum2_running, fcw_first2);

  always_ff @(negedge ck_fb or negedge rst_n)
    if (!rst_n) begin
      lead1_held   <= '0;
      lead1_load   <= '0;
      lead2_held   <= '0;
      lead2_load   <= '0;
      lead_c1_held <= '0;
      lead_c1_load <= '0;
      lead_q2_held <= '0;
      lead_q2_load <= '0;
    end else begin
      lead1_held   <= ahead1_held[FRAC-1:0];
      lead1_load   <= ahead1_load[FRAC-1:0];
      lead2_held   <= ahead2_held[FRAC-1:0];
      lead2_load   <= ahead2_load[FRAC-1:0];
      lead_c1_held <= 3'(ahead1_held >>> FRAC);
      lead_c1_load <= 3'(ahead1_load >>> FRAC);
      lead_q2_held <= 3'(ahead2_held >>> FRAC);
      lead_q2_load <= 3'(ahead2_load >>> FRAC);
    end

  // phase is registered from the values acc1 and dither_bit_prev take next, so that the
  // snapshot's path to ck_ref starts at a flop. Before the first load both are zero.
  logic [19:0] phase_after_load, phase_held, phase_next;

  nukspur_sum #(.WIDTH(20), .TERMS(2)) u_phase_after_load (
    .a(lead1_load[19:0]), .b({20{bit_lfsr[30]}}), .c('0), .d('0), .sum(phase_after_load));
  nukspur_sum #(.WIDTH(20), .TERMS(2)) u_phase_held (
    .a(lead1_held[19:0]), .b({20{bit_lfsr[30]}}), .c('0), .d('0), .sum(phase_held));
  assign phase_next       = 20'(pick(load, 24'(phase_after_load), pick(running, 24'(phase_held), 24'(acc1[19:0]))));

  always_ff @(negedge ck_fb or negedge rst_n)
    if (!rst_n) phase <= '0;
    else        phase <= phase_next;

  // RATIO
  // In lock N is held inside N_LOW to N_HIGH. The second carry takes the difference and acc2
  // keeps what was not carried, so the mean stays exact. The limit assumes FCW in 46.0 to 48.0.
  // The ratio is worked out for a load and without one, and the load picks the result.
  function automatic ratio_t ratio(input logic [4:0] whole, input logic signed [6:0] carry1,
                                   input logic signed [6:0] carry_q2, input logic on,
                                   input logic signed [3:0] acc2_whole, input logic signed [6:0] carry2_prev,
                                   input logic free_run);
    logic signed [7:0] free;
    ratio_t            result;
    // c2 is the second carry plus N less N before the limit. The terms of acc2 and q2 cancel in
    // the limited cases, so every candidate is a short sum of registers.
    free = $signed({3'b0, whole}) + 8'(acc2_whole) + 8'(carry_q2) - 8'(carry2_prev);
    if (!on) begin
      result.n_next  = $signed({3'b0, whole});
      result.c2      = carry2_prev - carry1;
      result.residue = 4'(acc2_whole + 4'(carry_q2) - 4'(carry2_prev));
    end else if (free_run || (free >= LOW && free <= HIGH)) begin
      result.n_next  = free;
      result.c2      = 7'(acc2_whole) - carry1 + carry_q2;
      result.residue = '0;
    end else if (free < LOW) begin
      result.n_next  = LOW;
      result.c2      = 7'(LOW) - 7'(whole) - carry1 + carry2_prev;
      result.residue = 4'(free - LOW);
    end else begin
      result.n_next  = HIGH;
      result.c2      = 7'(HIGH) - 7'(whole) - carry1 + carry2_prev;
      result.residue = 4'(free - HIGH);
    end
    return result;
  endfunction

  ratio_t ratio_load, ratio_held, ratio_now;

  assign ratio_load = ratio(fcw[25:21], 7'(lead_c1_load), 7'(lead_q2_load), 1'b1,
                            acc2[FRAC+3:FRAC], c2_prev, cal_dither);
  assign ratio_held = ratio(fcw_held[25:21], 7'(lead_c1_held), 7'(lead_q2_held), running,
                            acc2[FRAC+3:FRAC], c2_prev, cal_dither);
  assign ratio_now  = ratio_t'(19'(pick(load, 24'(ratio_load), 24'(ratio_held))));
  assign n_next     = ratio_now.n_next;
  assign c2         = ratio_now.c2;
  assign acc2_next  = {ratio_now.residue, acc2_after};

  always_ff @(negedge ck_fb or negedge rst_n)
    if (!rst_n) begin
      fcw_held         <= FCW_RESET;
      running          <= 1'b0;
      bit_lfsr         <= BIT_SEED;
      word_lfsr        <= WORD_SEED;
      dither_bit_prev  <= 1'b0;
      dither_word_prev <= '0;
      acc1             <= '0;
      acc2             <= '0;
      c2_prev          <= '0;
      mod              <= 4'(FCW_RESET[25:21] - 5'd16);
    end else begin
      fcw_held         <= fcw_now;
      running          <= active;
      bit_lfsr         <= bit_lfsr_step(bit_lfsr);
      word_lfsr        <= word_lfsr_step(word_lfsr);
      dither_bit_prev  <= dither_bit;
      dither_word_prev <= dither_word;
      if (active) begin
        acc1    <= acc1_after;
        acc2    <= acc2_next;
        c2_prev <= c2;
      end
      mod <= 4'(n_next - 8'sd16);
    end

endmodule
