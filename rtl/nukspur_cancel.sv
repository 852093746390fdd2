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

  localparam logic [11:0] AMP_MAX   = 12'hFFF;
  localparam logic [5:0]  LMS_LIMIT = 6'd4;    // |F| index, 1/128 steps

  // OFFSET OF THE CHANNEL
  // Entry {odd integer part, negative offset}. An offset of exactly 1/2 counts as positive.
  // The channel's terms are registered in two steps after the FCW, which the rescale and the
  // calibration read many cycles after a write, so that the tables sit off the update paths.
  logic        negative_now;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [20:0] offset;          // |F| in 2^-20
  logic [7:0]  cosine_index;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0]  index_now;
  logic        negative;
  logic [5:0]  index;
  logic [1:0]  entry;
  logic [15:0] magnitude_now;
  logic [15:0] inverse_now;
  logic [15:0] psi;
  logic [15:0] rotation_scale;
  logic [15:0] magnitude;
  logic [15:0] inverse;
  logic [15:0] psi_signed;

  assign negative_now = fcw[19] && fcw[18:0] != '0;
  assign offset       = negative_now ? 21'h100000 - {1'b0, fcw[19:0]} : {1'b0, fcw[19:0]};
  assign index_now    = offset[19] && offset[18:13] == '0 ? 6'd63 : offset[18:13];

  nukspur_rescale_table u_table (
    .index          (index),
    .magnitude      (magnitude_now),
    .inverse        (inverse_now),
    .psi            (psi),
    .rotation_scale (rotation_scale)
  );

  // CORRELATION ROTATION
  // The correlation needs the phase of the closed loop's transfer from the DAC to the synchronised
  // comparator bit, not arg H, which at |F| = 1/1024 lies 160 degrees away from it. The phase comes
  // from the per-cycle loop with the typical fit and two cycles of synchroniser.
  localparam real PI     = 3.141592653589793;
  localparam real T_REF  = 10e-9;
  localparam real F_VCO  = 4.7e9;
  localparam real K_VI   = 77.1e6;
  localparam real K_VP   = 80.9e6;
  localparam real I_INT  = 38.2e-6;
  localparam real I_PROP = 209.9e-6;
  localparam real C_INT  = 3.30e-12;
  localparam real R_PROP = 20.0e3;
  localparam real C_PROP = 1.21e-12;

  function automatic real loop_turns(input real f);
    real tau, a, g, a1, b1, w, c, s, d_re, d_im, m, p_re, p_im, q_re, q_im, turns;
    tau  = R_PROP * C_PROP;
    a    = $exp(-T_REF / tau);
    g    = 1.0 / (2.0 * PI * F_VCO);
    a1   = 2.0 * PI * K_VI * T_REF * I_INT * g / C_INT;
    b1   = 2.0 * PI * K_VP * tau * (1.0 - a) * I_PROP * g / C_PROP;
    w    = 2.0 * PI * f;
    c    = $cos(w);
    s    = $sin(w);
    // 1 - 1/z and 1 - a/z at z = exp(jw)
    p_re = 1.0 - c;
    p_im = s;
    q_re = 1.0 - a * c;
    q_im = a * s;
    // D = z - 1 + a1 / (1 - 1/z) + b1 / (1 - a/z)
    m    = p_re * p_re + p_im * p_im;
    d_re = c - 1.0 + a1 * p_re / m;
    d_im = s - a1 * p_im / m;
    m    = q_re * q_re + q_im * q_im;
    d_re = d_re + b1 * q_re / m;
    d_im = d_im - b1 * q_im / m;
    turns = (PI - $atan2(q_im, q_re) - $atan2(d_im, d_re) - $atan2(p_im, p_re) - 2.0 * w) / (2.0 * PI);
    return turns - $floor(turns);
  endfunction

  // Entry 2p + h covers |F| from (2 + h) 2^(p-21) to (3 + h) 2^(p-21), for the LMS's range below 1/32.
  function automatic logic [7:0] rotation_entry(input int k);
    real f;
    f = (2.0 ** (k / 2)) * (1.25 + 0.5 * (k % 2)) / 1048576.0;
    return 8'($rtoi(loop_turns(f) * 256.0 + 0.5));
  endfunction

  logic [7:0] rotation_table [30];

  for (genvar k = 0; k < 30; k++) begin : g_rotation
    localparam logic [7:0] ENTRY = rotation_entry(k);
    assign rotation_table[k] = ENTRY;
  end

  function automatic logic [4:0] half_octave(input logic [14:0] value);
    logic [4:0] found;
    found = 5'd0;
    for (int p = 1; p < 15; p++)
      if (value[p]) found = 5'(2 * p + int'(value[p-1]));
    return found;
  endfunction

  logic [4:0] rotation_index;
  logic [7:0] rho;
  logic [7:0] rho_signed;

  assign rho = rotation_table[rotation_index];

  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      negative       <= 1'b0;
      index          <= '0;
      entry          <= '0;
      rotation_index <= '0;
      rho_signed     <= '0;
      magnitude      <= '0;
      inverse        <= '0;
      psi_signed     <= '0;
    end else begin
      negative       <= negative_now;
      index          <= index_now;
      entry          <= {fcw[20], negative_now};
      rotation_index <= offset[19:15] == '0 ? half_octave(offset[14:0]) : 5'd29;
      rho_signed     <= negative ? 8'(-rho) : rho;
      magnitude      <= magnitude_now;
      inverse        <= inverse_now;
      psi_signed     <= negative ? 16'(-psi) : psi;
    end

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

  nukspur_sum #(.WIDTH(27), .TERMS(2)) u_partial (
    .a(product[42:16]), .b(multiplier[0] ? {1'b0, multiplicand} : 27'd0), .c('0), .d('0), .sum(partial));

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

  logic [15:0] applied_theta;
  logic [15:0] applied_theta_held;

  // θ for APPLY is summed every cycle and registered, so APPLY takes the sum of the cycle before.
  // Its terms stand still through the 32 multiplier steps before it, unless the bus writes the
  // same entry in the last of them.
  nukspur_sum #(.WIDTH(16), .TERMS(3)) u_applied_theta (
    .a(entry_theta[entry]), .b(psi_signed), .c(rotation), .d('0), .sum(applied_theta));

  assign rescaled_amp = product[27:12];
  assign normal_amp   = product[27:16];
  assign rescale_busy = job != QUIET;

  assign entry_rdata = entry_address[0] ? entry_theta[entry_address[2:1]]
                                        : {4'b0, entry_amp[entry_address[2:1]]};

  // CORRELATION
  // The comparator bit is correlated with the signs of the sine and cosine of the pattern's
  // own index turned back by rho, a square-wave stand-in for exp(-j 2 pi phi_R,frac).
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

  assign correlation_index = pattern_index + theta[15:8] - rho_signed;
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

  // DEAD BAND
  // A and theta step only where their sums stand four standard deviations of noise alone, 4 sqrt(N)
  // for N = 2^(8 + block_log2) samples. With no line to cancel, the sign-LMS otherwise walks A off
  // zero on the MASH's noise, and the DAC's own line then exceeds the one it was to cancel.
  logic signed [24:0] amp_band, amp_band_low;
  logic               amp_heard;
  logic [15:0]        theta_move;

  assign amp_heard  = sine_sum > amp_band || sine_sum < amp_band_low;
  assign theta_move = (cosine_sum > amp_band) ? theta_step : (cosine_sum < amp_band_low) ? -theta_step : 16'd0;

  // The band is registered from the block size, so a write of the size reaches it a cycle later.
  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      amp_band           <= '0;
      amp_band_low       <= '0;
      applied_theta_held <= '0;
    end else begin
      amp_band           <= (block_log2[0] ? 25'sd91 : 25'sd64) <<< block_log2[3:1];
      amp_band_low       <= -((block_log2[0] ? 25'sd91 : 25'sd64) <<< block_log2[3:1]);
      applied_theta_held <= applied_theta;
    end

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
          product    <= {1'b0, partial, product[15:1]};
          multiplier <= multiplier >> 1;
          step       <= step + 4'd1;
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
          theta <= applied_theta_held;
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

          // From |F| = 1/32 up, A and theta hold. There V_int's line at the offset no longer follows the
          // tank's: at 47 - 1/16 the comparator's null asked for 15 LSB where the output's null lay at 2,
          // and the steps only made the output worse.
          if (index < LMS_LIMIT) begin
            if (!amp_heard) begin
              theta <= theta - theta_move;
            end else if (amp_next < 0) begin
              amp   <= 12'(-amp_next);
              theta <= theta + 16'h8000 - theta_move;
            end else if (amp_clamped) begin
              amp     <= AMP_MAX;
              theta   <= theta - theta_move;
              cal_sat <= cal_sat || index < quiet_index;
            end else begin
              amp   <= 12'(amp_next);
              theta <= theta - theta_move;
            end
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
