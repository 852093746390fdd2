// Cancellation state: A and theta, sign-LMS calibration, hop rescale and the saturation flag.
module nukspur_cancel #(
  parameter bit POLARITY = 1'b0   // 1 turns the correlation's sign, for a DAC wired the other way
) (
  input  logic        ck_ref,
  input  logic        rst_n,
  input  logic [25:0] fcw,
  input  logic        amp_write,
  input  logic        theta_write,
  input  logic        entry_write,
  input  logic [2:0]  entry_address,  // entry * 2 + word, word 0 is A, word 1 is theta
  input  logic [15:0] wdata,
  output logic [15:0] entry_rdata,
  input  logic        rescale,
  input  logic        cal_start,
  input  logic        cal_stop,
  output logic        cal_busy,       // until the entry is stored
  output logic        rescale_busy,
  input  logic [3:0]  block_log2,     // 2^(8 + block_log2) cycles a step
  input  logic [3:0]  step_log2,
  input  logic [7:0]  blocks,
  input  logic [5:0]  quiet_index,    // from this |F| index a clamp leaves cal_sat low
  input  logic        vcmp,
  input  logic [7:0]  pattern_index,  // top bits of the pattern's phi_R,frac
  output logic [11:0] amp,            // six fraction bits
  output logic [15:0] theta,          // 2^-16 turns
  output logic        cal_sat,
  output logic        threshold_up,
  output logic        threshold_down
);

  localparam logic [11:0] AMP_MAX = 12'hFFF;

  // OFFSET OF THE CHANNEL
  // Entry {odd integer part, negative offset}. An offset of exactly 1/2 counts as positive.
  logic        negative;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [20:0] offset;          // |F| in 2^-20
  logic [7:0]  cosine_index;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]  index;
  logic [1:0]  entry;
  logic [15:0] magnitude;
  logic [15:0] inverse;
  logic [15:0] psi;
  logic [15:0] rotation_scale;
  logic [15:0] psi_signed;

  assign negative = fcw[19] && fcw[18:0] != '0;
  assign offset   = negative ? 21'h100000 - {1'b0, fcw[19:0]} : {1'b0, fcw[19:0]};
  assign index    = offset[19] && offset[18:13] == '0 ? 6'd63 : offset[18:13];
  assign entry    = {fcw[20], negative};

  nukspur_rescale_table u_table (
    .index          (index),
    .magnitude      (magnitude),
    .inverse        (inverse),
    .psi            (psi),
    .rotation_scale (rotation_scale)
  );

  assign psi_signed = negative ? 16'(-psi) : psi;

  // SERIAL MULTIPLIER
  // One product a * b every 16 cycles, LSB of b first, shared by the rotation, the rescale
  // and the normalisation, none of which is in a hurry.
  logic [25:0] multiplicand;
  logic [15:0] multiplier;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [42:0] product;          // {high part with carry, low part}
  /* verilator lint_on UNUSEDSIGNAL */
  logic [26:0] partial;
  logic [3:0]  step;

  assign partial = product[42:16] + (multiplier[step] ? {1'b0, multiplicand} : 27'd0);

  // STORED ENTRIES
  // Each entry holds A and theta referred to F = 0 and FCW = 0, so a hop multiplies by |H| and
  // adds arg H and the rotation of the new channel.
  typedef enum logic [2:0] {QUIET, ROTATE, SCALE, APPLY, STORE} job_t;

  job_t        job;
  logic        storing;          // the job ends in STORE, not APPLY
  logic [15:0] rotation;
  logic [11:0] entry_amp   [4];
  logic [15:0] entry_theta [4];
  logic [3:0]  entry_valid;
  logic [15:0] rescaled_amp;
  logic [11:0] normal_amp;

  assign rescaled_amp = product[27:12];
  assign normal_amp   = product[27:16];
  assign rescale_busy = job != QUIET;

  assign entry_rdata = entry_address[0] ? entry_theta[entry_address[2:1]]
                                        : {4'b0, entry_amp[entry_address[2:1]]};

  // CORRELATION
  // The comparator bit is correlated with the signs of the sine and cosine of the pattern's
  // own index turned back by arg H, a square-wave stand-in for exp(-j 2 pi phi_R,frac).
  logic [7:0]  correlation_index;
  logic        sine_agrees;
  logic        cosine_agrees;
  logic signed [24:0] sine_sum;
  logic signed [24:0] cosine_sum;
  logic signed [24:0] balance_sum;
  logic [22:0] block_count;
  logic [22:0] block_last;
  logic [7:0]  blocks_left;
  logic signed [24:0] dead_zone;

  assign correlation_index = pattern_index + theta[15:8] - psi_signed[15:8];
  assign cosine_index      = correlation_index + 8'd64;
  assign sine_agrees       = vcmp ^ correlation_index[7] ^ POLARITY;
  assign cosine_agrees     = vcmp ^ cosine_index[7] ^ POLARITY;
  assign block_last        = 23'((24'd256 << block_log2) - 24'd1);
  assign dead_zone         = 25'(24'd16 << block_log2);

  // STEPS
  // A residue along the pattern lowers A, and one along its cosine lowers theta. A that
  // would pass zero turns theta by half a turn instead.
  logic [11:0]        amp_step;
  logic [15:0]        theta_step;
  logic signed [13:0] amp_next;
  logic               amp_clamped;

  assign amp_step   = 12'd1 << step_log2;
  assign theta_step = 16'd4 << step_log2;
  assign amp_next   = (sine_sum > 0) ? $signed({2'b0, amp}) - $signed({2'b0, amp_step})
                                     : $signed({2'b0, amp}) + $signed({2'b0, amp_step});
  assign amp_clamped = amp_next > $signed({2'b0, AMP_MAX});

  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      amp            <= '0;
      theta          <= '0;
      cal_sat        <= 1'b0;
      cal_busy       <= 1'b0;
      entry_valid    <= '0;
      sine_sum       <= '0;
      cosine_sum     <= '0;
      balance_sum    <= '0;
      block_count    <= '0;
      blocks_left    <= '0;
      threshold_up   <= 1'b0;
      threshold_down <= 1'b0;
      job            <= QUIET;
      storing        <= 1'b0;
      rotation       <= '0;
      multiplicand   <= '0;
      multiplier     <= '0;
      product        <= '0;
      step           <= '0;
      for (int i = 0; i < 4; i++) begin
        entry_amp[i]   <= '0;
        entry_theta[i] <= '0;
      end
    end else begin
      threshold_up   <= 1'b0;
      threshold_down <= 1'b0;

      // BUS
      if (amp_write) begin
        amp     <= wdata[11:0];
        cal_sat <= 1'b0;
      end
      if (theta_write) theta <= wdata;
      if (entry_write) begin
        if (entry_address[0]) entry_theta[entry_address[2:1]] <= wdata;
        else                  entry_amp[entry_address[2:1]]   <= wdata[11:0];
        entry_valid[entry_address[2:1]] <= 1'b1;
      end

      // RESCALE AND STORE
      // Both start with the rotation of the channel, fcw * rotation_scale / 2^22, then take
      // the amplitude through |H| or 1/|H|.
      case (job)
        QUIET:
          if (rescale && entry_valid[entry]) begin
            job          <= ROTATE;
            storing      <= 1'b0;
            multiplicand <= fcw;
            multiplier   <= rotation_scale;
            product      <= '0;
            step         <= '0;
          end

        ROTATE, SCALE: begin
          product <= {1'b0, partial, product[15:1]};
          step    <= step + 4'd1;
          if (step == 4'd15) begin
            if (job == ROTATE) begin
              rotation     <= partial[22:7];
              job          <= SCALE;
              multiplicand <= storing ? 26'(amp) : 26'(entry_amp[entry]);
              multiplier   <= storing ? inverse : magnitude;
              product      <= '0;
            end else if (storing) begin
              job <= STORE;
            end else begin
              job <= APPLY;
            end
          end
        end

        APPLY: begin
          job   <= QUIET;
          theta <= entry_theta[entry] + psi_signed + rotation;
          if (rescaled_amp > 16'(AMP_MAX)) begin
            amp     <= AMP_MAX;
            cal_sat <= index < quiet_index;
          end else begin
            amp     <= rescaled_amp[11:0];
            cal_sat <= 1'b0;
          end
        end

        STORE: begin
          job                <= QUIET;
          cal_busy           <= 1'b0;
          entry_amp[entry]   <= normal_amp;
          entry_theta[entry] <= theta - psi_signed - rotation;
          entry_valid[entry] <= 1'b1;
        end

        default: job <= QUIET;
      endcase

      // CALIBRATION
      if (cal_start && !cal_busy && job == QUIET) begin
        cal_busy    <= 1'b1;
        cal_sat     <= 1'b0;
        blocks_left <= (blocks == '0) ? 8'd1 : blocks;
        block_count <= '0;
        sine_sum    <= '0;
        cosine_sum  <= '0;
        balance_sum <= '0;
      end else if (cal_busy && job == QUIET && blocks_left != '0) begin
        if (cal_stop) begin
          cal_busy <= 1'b0;
        end else if (block_count != block_last) begin
          block_count <= block_count + 23'd1;
          sine_sum    <= sine_sum + (sine_agrees ? 25'sd1 : -25'sd1);
          cosine_sum  <= cosine_sum + (cosine_agrees ? 25'sd1 : -25'sd1);
          balance_sum <= balance_sum + (vcmp ? 25'sd1 : -25'sd1);
        end else begin
          block_count <= '0;
          sine_sum    <= '0;
          cosine_sum  <= '0;
          balance_sum <= '0;
          blocks_left <= blocks_left - 8'd1;

          if (amp_next < 0) begin
            amp   <= 12'(-amp_next);
            theta <= theta + 16'h8000 - ((cosine_sum > 0) ? theta_step : -theta_step);
          end else if (amp_clamped) begin
            amp     <= AMP_MAX;
            theta   <= theta - ((cosine_sum > 0) ? theta_step : -theta_step);
            cal_sat <= cal_sat || index < quiet_index;
          end else begin
            amp   <= 12'(amp_next);
            theta <= theta - ((cosine_sum > 0) ? theta_step : -theta_step);
          end

          threshold_up   <= balance_sum > dead_zone;
          threshold_down <= balance_sum < -dead_zone;

          // The last block hands over to the store, which refers A and theta to F = 0.
          if (blocks_left == 8'd1) begin
            job          <= ROTATE;
            storing      <= 1'b1;
            multiplicand <= fcw;
            multiplier   <= rotation_scale;
            product      <= '0;
            step         <= '0;
          end
        end
      end
    end

endmodule
