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

  localparam logic [40:0]        WORD_SEED_NEXT    = word_lfsr_step(WORD_SEED);
  localparam logic signed [22:0] DITHER_STEP_RESET = $signed({22'b0, BIT_SEED[29]}) - $signed({22'b0, BIT_SEED[30]})
                                                   + $signed({2'b0, WORD_SEED_NEXT[FRAC-1:0]})
                                                   - $signed({2'b0, WORD_SEED[FRAC-1:0]});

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
  logic [40:0]             word_lfsr_next, word_lfsr_after;
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [1:0]       bit_step;                    // next dither bit less this one
  logic signed [22:0]      dither_step;                 // both dithers' first differences
  logic signed [22:0]      dither_step_next;
  logic signed [23:0]      ahead1_held, ahead1_load, ahead2_held, ahead2_load;
  logic [FRAC-1:0]         lead1_held, lead1_load, lead2_held, lead2_load;
  logic signed [2:0]       lead_c1_held, lead_c1_load, lead_q2_held, lead_q2_load;

  assign acc1_after = load ? lead1_load : lead1_held;
  assign acc2_after = load ? lead2_load : lead2_held;

  // The next cycle's dither, as the DITHER section forms it from the stepped LFSRs. Its first
  // difference is registered a cycle ahead from the LFSRs' next states.
  assign bit_lfsr_next    = bit_lfsr_step(bit_lfsr);
  assign word_lfsr_next   = word_lfsr_step(word_lfsr);
  assign word_lfsr_after  = word_lfsr_step(word_lfsr_next);
  assign bit_step         = $signed({1'b0, bit_lfsr[29]}) - $signed({1'b0, bit_lfsr[30]});

  // The differences are written as sums with inverted words, x - y = x + ~y + 1, so that the
  // block holds one adder.
  nukspur_sum #(.WIDTH(23)) u_dither_step (
    .a($signed({22'b0, bit_lfsr[28]})), .b($signed({22'b0, !bit_lfsr[29]})),
    .c($signed({2'b0, word_lfsr_after[FRAC-1:0]})), .d(~$signed({2'b0, word_lfsr_next[FRAC-1:0]})),
    .sum(dither_step_next));

  // Every sum is taken from registers and the load or running flag only selects among them.
  // A load never follows a load, because the handshake waits for the acknowledge, so the sums
  // for a load in the next cycle assume none in this one. Before the first load acc1 and acc2
  // are zero and no dither has entered, so those sums reduce to the FCW and the next dither.
  logic signed [23:0] sum1_after_load, sum1_held, sum1_running, sum1_first;
  logic signed [23:0] sum2_after_load, sum2_held, sum2_running, sum2_first;

  // Each sum is its own block in synthesis. Mapped together, they shared terms and came out
  // about twice as deep as one alone.
  logic signed [23:0] fcw_word, fcw_held_word;

  assign fcw_word      = $signed({3'b0, fcw[FRAC-1:0]});
  assign fcw_held_word = $signed({3'b0, fcw_held[FRAC-1:0]});

  nukspur_sum #(.TERMS(3)) u_sum1_after_load (
    .a(fcw_word), .b($signed({3'b0, lead1_load})), .c(24'(bit_step)), .d('0), .sum(sum1_after_load));
  nukspur_sum #(.TERMS(3)) u_sum1_held (
    .a(fcw_held_word), .b($signed({3'b0, lead1_held})), .c(24'(bit_step)), .d('0), .sum(sum1_held));
  nukspur_sum #(.TERMS(3)) u_sum1_running (
    .a(fcw_word), .b($signed({3'b0, lead1_held})), .c(24'(bit_step)), .d('0), .sum(sum1_running));
  nukspur_sum #(.TERMS(4)) u_sum2_after_load (
    .a(fcw_word), .b($signed({3'b0, lead1_load})), .c($signed({3'b0, lead2_load})), .d(24'(dither_step)),
    .sum(sum2_after_load));
  nukspur_sum #(.TERMS(4)) u_sum2_held (
    .a(fcw_held_word), .b($signed({3'b0, lead1_held})), .c($signed({3'b0, lead2_held})), .d(24'(dither_step)),
    .sum(sum2_held));
  nukspur_sum #(.TERMS(4)) u_sum2_running (
    .a(fcw_word), .b($signed({3'b0, lead1_held})), .c($signed({3'b0, lead2_held})), .d(24'(dither_step)),
    .sum(sum2_running));

  assign sum1_first = $signed({3'b0, fcw[FRAC-1:0]}) + $signed({23'b0, bit_lfsr[29]});
  assign sum2_first = $signed({3'b0, fcw[FRAC-1:0]}) + $signed({23'b0, bit_lfsr[29]})
                    + $signed({3'b0, word_lfsr_next[FRAC-1:0]});

  // The selects are written as gates, because synthesis merges adders in front of a
  // multiplexer into one adder with multiplexed operands, which puts the load back in front.
  function automatic logic signed [23:0] pick(input logic choose_first, input logic signed [23:0] first,
                                              input logic signed [23:0] second);
    return (first & {24{choose_first}}) | (second & {24{!choose_first}});
  endfunction

  assign ahead1_held = pick(load, sum1_after_load, sum1_held);
  assign ahead2_held = pick(load, sum2_after_load, sum2_held);
  assign ahead1_load = pick(running, sum1_running, sum1_first);
  assign ahead2_load = pick(running, sum2_running, sum2_first);

  always_ff @(negedge ck_fb or negedge rst_n)
    if (!rst_n) begin
      dither_step  <= DITHER_STEP_RESET;
      lead1_held   <= '0;
      lead1_load   <= '0;
      lead2_held   <= '0;
      lead2_load   <= '0;
      lead_c1_held <= '0;
      lead_c1_load <= '0;
      lead_q2_held <= '0;
      lead_q2_load <= '0;
    end else begin
      dither_step  <= dither_step_next;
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

  assign phase_after_load = lead1_load[19:0] - 20'(bit_lfsr[30]);
  assign phase_held       = lead1_held[19:0] - 20'(bit_lfsr[30]);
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
    logic signed [7:0] limited;
    ratio_t            result;
    free           = $signed({3'b0, whole}) + 8'(acc2_whole) + 8'(carry_q2) - 8'(carry2_prev);
    limited        = (free < LOW) ? LOW : (free > HIGH) ? HIGH : free;
    result.n_next  = !on ? $signed({3'b0, whole}) : free_run ? free : limited;
    result.c2      = 7'(acc2_whole) - carry1 + carry_q2 + 7'(result.n_next - free);
    result.residue = 4'(free - result.n_next);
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
