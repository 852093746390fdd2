// Dithered MASH 1-1 that sets the moduli of the 2/3 chain on ck_fb.
module nukspur_mash #(
  parameter logic [25:0] FCW_RESET = 26'd47 << 20
) (
  input  logic        ck_fb,
  input  logic        rst_n,
  input  logic [25:0] fcw,         // FCW, read here as FCW/2 with 21 fraction bits
  input  logic        load,
  input  logic        cal_dither,
  output logic [3:0]  mod
);

  localparam int FRAC = 21;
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

  logic [25:0]       fcw_held;
  logic [25:0]       fcw_now;
  logic [4:0]        n_int;
  logic [FRAC-1:0]   x;
  logic              running;
  logic              active;
  logic [30:0]       bit_lfsr;
  logic [40:0]       word_lfsr;
  logic              dither_bit, dither_bit_prev;
  logic [FRAC-1:0]   dither_word, dither_word_prev;
  logic [FRAC-1:0]   acc1, acc2;
  logic signed [23:0] sum1, sum2;
  logic signed [6:0]  c1, c2, c2_prev;
  logic signed [6:0]  n_next;

  // INPUT WORD
  assign fcw_now = load ? fcw : fcw_held;
  assign {n_int, x} = fcw_now;
  assign active = running || load;

  // DITHER
  // Both dithers enter first-differenced, so their running sums stay within one word and the
  // mean of N is exactly FCW/2.
  assign dither_bit  = active && bit_lfsr[30];
  assign dither_word = (active && cal_dither) ? word_lfsr[FRAC-1:0] : '0;

  // ACCUMULATORS
  assign sum1 = $signed({3'b0, acc1}) + $signed({3'b0, x})
              + $signed({23'b0, dither_bit}) - $signed({23'b0, dither_bit_prev});
  assign sum2 = $signed({3'b0, acc2}) + $signed({3'b0, sum1[FRAC-1:0]})
              + $signed({3'b0, dither_word}) - $signed({3'b0, dither_word_prev});
  assign c1 = 7'(sum1 >>> FRAC);
  assign c2 = 7'(sum2 >>> FRAC);

  assign n_next = active ? $signed({2'b0, n_int}) + c1 + c2 - c2_prev
                         : $signed({2'b0, n_int});

  always_ff @(posedge ck_fb or negedge rst_n)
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
        acc1    <= sum1[FRAC-1:0];
        acc2    <= sum2[FRAC-1:0];
        c2_prev <= c2;
      end
      mod <= 4'(n_next - 7'sd16);
    end

endmodule
