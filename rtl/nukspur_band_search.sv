// Binary search of the oscillator bank by counting divcnt over a gate of reference cycles.
module nukspur_band_search #(
  parameter int GATE_CYCLES   = 48,
  parameter int BAND_SETTLE   = 4,   // cycles from a band change to the gate
  parameter int COUNT_SETTLE  = 6    // cycles from the gate closing to the read
) (
  input  logic        ck_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [25:0] fcw,
  input  logic        ck_cnt,        // divcnt bit 4, falling on every wrap
  input  logic [4:0]  cnt_low,
  output logic        busy,
  output logic        cnt_en,
  output logic [4:0]  band,
  output logic [12:0] trial_count [5],
  output logic [12:0] chosen_count
);

  // WRAP COUNTER
  // Counted on divcnt's own bit 4 and read only while the gate is closed, when neither it nor
  // cnt_low moves, so the read needs no synchroniser. The read path is a false path.
  logic [7:0] wraps;

  always_ff @(negedge ck_cnt or negedge rst_n)
    if (!rst_n) wraps <= '0;
    else        wraps <= wraps + 8'd1;

  // TRIAL SEQUENCE
  typedef enum logic [1:0] {IDLE, SETTLE, GATE, READ} phase_t;

  phase_t      phase;
  logic [5:0]  timer;
  logic [2:0]  bit_index;
  logic [4:0]  code;           // bits decided so far
  logic [4:0]  trial;
  logic [12:0] total_before;
  logic [12:0] count;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [30:0] target_full;    // 24 FCW, 2^-20 counts
  /* verilator lint_on UNUSEDSIGNAL */
  logic signed [17:0] error;   // count less 24 FCW, in 1/16 counts
  logic [17:0] error_magnitude;
  logic        have_kept, have_rejected;
  logic [17:0] kept_error, rejected_error;
  logic [12:0] kept_count, rejected_count;
  logic [4:0]  kept_code, rejected_code;

  assign trial       = code | (5'd16 >> bit_index);
  assign target_full = {fcw, 5'b0} - {2'b0, fcw, 3'b0};

  // The count stands still from the gate's closing, so it and its error are registered on the
  // way to the read, which then sees what divcnt held four cycles after the gate closed.
  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      error <= '0;
    end else begin
      count <= {wraps, cnt_low} - total_before;
      error <= $signed({1'b0, count, 4'b0}) - $signed({3'b0, target_full[30:16]});
    end

  assign error_magnitude = error[17] ? 18'(-error) : 18'(error);

  // A bank bit adds capacitance, so a count above the target keeps the bit. The trial codes
  // then include the final code k and k + 1, the last kept and the last rejected.
  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      phase          <= IDLE;
      timer          <= '0;
      bit_index      <= '0;
      code           <= '0;
      band           <= 5'd16;
      cnt_en         <= 1'b0;
      busy           <= 1'b0;
      total_before   <= '0;
      have_kept      <= 1'b0;
      have_rejected  <= 1'b0;
      kept_error     <= '0;
      rejected_error <= '0;
      kept_count     <= '0;
      rejected_count <= '0;
      kept_code      <= '0;
      rejected_code  <= '0;
      chosen_count   <= '0;
      for (int i = 0; i < 5; i++) trial_count[i] <= '0;
    end else begin
      case (phase)
        IDLE:
          if (start) begin
            phase         <= SETTLE;
            timer         <= 6'(BAND_SETTLE - 1);
            bit_index     <= '0;
            code          <= '0;
            band          <= 5'd16;
            busy          <= 1'b1;
            have_kept     <= 1'b0;
            have_rejected <= 1'b0;
          end

        SETTLE:
          if (timer == '0) begin
            total_before <= {wraps, cnt_low};
            cnt_en       <= 1'b1;
            timer        <= 6'(GATE_CYCLES - 1);
            phase        <= GATE;
          end else begin
            timer <= timer - 6'd1;
          end

        GATE:
          if (timer == '0) begin
            cnt_en <= 1'b0;
            timer  <= 6'(COUNT_SETTLE - 1);
            phase  <= READ;
          end else begin
            timer <= timer - 6'd1;
          end

        READ:
          if (timer == '0) begin
            trial_count[bit_index] <= count;
            if (!error[17] && error != '0) begin
              code          <= trial;
              have_kept     <= 1'b1;
              kept_error    <= error_magnitude;
              kept_count    <= count;
              kept_code     <= trial;
            end else begin
              have_rejected  <= 1'b1;
              rejected_error <= error_magnitude;
              rejected_count <= count;
              rejected_code  <= trial;
            end
            if (bit_index == 3'd4) begin
              phase <= IDLE;
              busy  <= 1'b0;
            end else begin
              bit_index <= bit_index + 3'd1;
              band      <= ((!error[17] && error != '0) ? trial : code) | (5'd8 >> bit_index);
              timer     <= 6'(BAND_SETTLE - 1);
              phase     <= SETTLE;
            end
          end else begin
            timer <= timer - 6'd1;
          end

        default: phase <= IDLE;
      endcase

      // NEARER OF THE LAST TWO
      // Band 0 is never counted. With every trial rejected the search ends on it.
      if (phase == READ && timer == '0 && bit_index == 3'd4) begin
        if (!error[17] && error != '0) begin
          if (have_rejected && rejected_error < error_magnitude) begin
            band         <= rejected_code;
            chosen_count <= rejected_count;
          end else begin
            band         <= trial;
            chosen_count <= count;
          end
        end else begin
          if (have_kept && kept_error <= error_magnitude) begin
            band         <= kept_code;
            chosen_count <= kept_count;
          end else if (have_kept) begin
            band         <= trial;
            chosen_count <= count;
          end else begin
            band         <= 5'd0;
            chosen_count <= '0;
          end
        end
      end
    end

endmodule
