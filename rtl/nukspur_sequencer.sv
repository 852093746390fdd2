// Start-up, hop and calibration sequencer on ck_ref.
module nukspur_sequencer #(
  parameter int BIAS_CYCLES   = 50,
  parameter int PRESET_CYCLES = 20,
  parameter int SAR_SETTLE    = 16,   // ladder settling before each comparison
  parameter int SAR_VOTES     = 16,   // comparator bits summed for each decision
  parameter int ALIGN_STEP    = 4,    // cycles between steps of the feedback phase
  parameter int ALIGN_LIMIT   = 63    // steps before the loop closes without a coincidence
) (
  input  logic        ck_ref,
  input  logic        rst_n,

  // commands and registers
  input  logic        start,
  input  logic        hop,
  input  logic        calibrate,
  input  logic        manual,
  input  logic        manual_cp_en,
  input  logic        manual_preset,
  input  logic        manual_cal_dither,
  input  logic [4:0]  manual_band,
  input  logic [9:0]  manual_threshold,  // {vpre, vfine}
  input  logic        fcw_commit,
  input  logic        code_valid,        // stored codes of the selected channel
  input  logic [4:0]  code_band,
  input  logic [5:0]  code_vint,
  output logic        code_store,
  output logic [5:0]  code_captured,

  // FCW handshake
  input  logic        fcw_busy,
  output logic        fcw_write,

  // band search
  output logic        search_start,
  input  logic        search_busy,
  input  logic [4:0]  search_band,

  // phase alignment
  input  logic        phase_hit,         // a feedback edge fell in the lock window of a recent reference edge
  output logic        slip,              // toggles to stretch one feedback period by a divider input period

  // lock, phase reload and cancellation
  output logic        lock_enable,
  input  logic        locked,
  output logic        reload_request,
  input  logic        reload_busy,
  output logic        rescale,
  output logic        cal_start,
  output logic        cal_stop,
  input  logic        cal_busy,
  input  logic        threshold_up,
  input  logic        threshold_down,
  input  logic        vcmp,

  // analog controls
  output logic [4:0]  band,
  output logic [5:0]  vpre,
  output logic [3:0]  vfine,
  output logic        preset,
  output logic        cp_en,
  output logic        cal_dither,
  output logic        cancel_on,
  output logic        busy,
  output logic [3:0]  state_code
);

  typedef enum logic [3:0] {
    IDLE, WRITE, BIAS, PRESET, SEARCH, CLOSE, RELOAD, SAR, RUN, CAL, HOP_WRITE, HOP_LOAD, MANUAL, ALIGN
  } state_t;

  state_t     state;
  logic [5:0] timer;
  logic [4:0] votes;
  logic [2:0] sar_bit;
  logic [5:0] sar_code;
  logic       sar_needed;
  logic       sent;
  logic       manual_write;
  logic [4:0] band_code;
  logic [9:0] threshold;
  logic       sar_keep;
  logic [5:0] sar_trial;
  logic       closed;
  logic       manual_mode;
  logic [5:0] steps;
  logic       pumps_armed;

  assign state_code  = state;
  assign manual_mode = state == MANUAL;
  assign closed     = state == CLOSE || state == RELOAD || state == SAR || state == RUN
                   || state == CAL || state == HOP_WRITE;
  assign sar_trial  = sar_code | (6'd32 >> sar_bit);
  assign sar_keep   = votes > 5'(SAR_VOTES / 2);

  // STROBES
  assign fcw_write      = !fcw_busy && (state == WRITE || (state == HOP_WRITE && !sent)
                                        || (state == MANUAL && manual_write));
  assign search_start   = state == PRESET && timer == '0 && sar_needed;
  assign reload_request = state == RELOAD && !sent;
  assign cal_start      = state == RUN && calibrate && locked && !hop && !start && !manual;
  assign cal_stop       = state == CAL && (!locked || manual || start || hop);

  // OUTPUTS
  // Manual mode hands the analog controls to the registers.
  assign band        = manual_mode ? manual_band : (state == SEARCH) ? search_band : band_code;
  assign vpre        = manual_mode ? manual_threshold[9:4] : threshold[9:4];
  assign vfine       = manual_mode ? manual_threshold[3:0] : threshold[3:0];
  assign preset      = manual_mode ? manual_preset
                                   : state == PRESET || state == SEARCH || state == HOP_LOAD || state == ALIGN;
  assign cp_en       = manual_mode ? manual_cp_en : pumps_armed;
  assign lock_enable = manual_mode ? manual_cp_en : closed;
  assign cal_dither  = manual_mode ? manual_cal_dither : state == CAL;
  assign cancel_on   = manual_mode || state == RUN || state == CAL;

  assign busy = !(state == IDLE || state == RUN || state == MANUAL);

  // PUMP RELEASE
  // The pumps come on at a falling edge of ck_ref, half a period from the reference edges, so the PFD's first
  // edge pairs with the nearer reference edge. Released at a rising edge, a feedback edge just behind it would
  // start a down pulse of nearly a whole period. They go off at a falling edge too, from a flop, so the PFD's
  // enable can't glitch between two closed states.
  always_ff @(negedge ck_ref or negedge rst_n)
    if (!rst_n) pumps_armed <= 1'b0;
    else        pumps_armed <= closed;

  // SEQUENCE
  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      timer         <= '0;
      votes         <= '0;
      sar_bit       <= '0;
      sar_code      <= '0;
      sar_needed    <= 1'b1;
      sent          <= 1'b0;
      steps         <= '0;
      slip          <= 1'b0;
      manual_write  <= 1'b0;
      band_code     <= 5'd16;
      threshold     <= {6'd32, 4'd8};
      rescale       <= 1'b0;
      code_store    <= 1'b0;
      code_captured <= '0;
    end else begin
      rescale    <= 1'b0;
      code_store <= 1'b0;

      // Servo of the comparator's threshold while the LMS runs, fine trim and ladder as one code
      if (state == CAL && threshold_up && threshold != 10'h3FF)   threshold <= threshold + 10'd1;
      if (state == CAL && threshold_down && threshold != 10'h000) threshold <= threshold - 10'd1;

      if (manual && state != MANUAL) begin
        state        <= MANUAL;
        manual_write <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (start) state <= WRITE;

          WRITE:
            if (!fcw_busy) begin
              state      <= BIAS;
              timer      <= 6'(BIAS_CYCLES - 1);
              sar_needed <= 1'b1;
              threshold  <= {6'd32, 4'd0};
            end

          BIAS:
            if (timer == '0) begin
              state <= PRESET;
              timer <= 6'(PRESET_CYCLES - 1);
            end else begin
              timer <= timer - 6'd1;
            end

          PRESET:
            if (timer == '0) state <= SEARCH;
            else             timer <= timer - 6'd1;

          SEARCH:
            if (!search_busy) begin
              band_code <= search_band;
              state     <= ALIGN;
              timer     <= 6'(ALIGN_STEP - 1);
              steps     <= '0;
              rescale   <= 1'b1;
            end

          // With the pumps off, the feedback edge is moved one divider input period later every ALIGN_STEP
          // cycles until it falls in the lock window, so that the loop closes near phase coincidence. A loop
          // closed at any phase after the search ran V_int into a rail. The window is seen three cycles late,
          // so the edge moves one or two steps (0.43 ns each) past its first hit before the loop closes.
          ALIGN:
            if (start) state <= WRITE;
            else if (timer != '0) timer <= timer - 6'd1;
            else if (phase_hit || steps == 6'(ALIGN_LIMIT)) state <= CLOSE;
            else begin
              slip  <= ~slip;
              steps <= steps + 6'd1;
              timer <= 6'(ALIGN_STEP - 1);
            end

          CLOSE:
            if (start) state <= WRITE;
            else if (locked) begin
              state <= RELOAD;
              sent  <= 1'b0;
            end

          RELOAD:
            if (!locked) state <= CLOSE;
            else if (!sent) begin
              if (!reload_busy) sent <= 1'b1;
            end else if (!reload_busy) begin
              if (sar_needed) begin
                state    <= SAR;
                sar_bit  <= '0;
                sar_code <= '0;
                timer    <= 6'(SAR_SETTLE + SAR_VOTES - 1);
                votes    <= '0;
                threshold <= {6'd32, 4'd0};
              end else begin
                state <= RUN;
              end
            end

          // Each step sets the ladder to the trial code, lets it settle, then sums the
          // comparator. vcmp is high when V_int is above the ladder, which keeps the bit.
          SAR:
            if (!locked) state <= CLOSE;
            else if (timer != '0) begin
              timer <= timer - 6'd1;
              if (timer <= 6'(SAR_VOTES)) votes <= votes + 5'(vcmp);
            end else begin
              if (sar_bit == 3'd5) begin
                sar_code      <= sar_keep ? sar_trial : sar_code;
                code_captured <= sar_keep ? sar_trial : sar_code;
                code_store    <= 1'b1;
                threshold     <= {sar_keep ? sar_trial : sar_code, 4'd8};
                sar_needed    <= 1'b0;
                state         <= RUN;
              end else begin
                sar_code  <= sar_keep ? sar_trial : sar_code;
                threshold <= {(sar_keep ? sar_trial : sar_code) | (6'd16 >> sar_bit), 4'd0};
                sar_bit   <= sar_bit + 3'd1;
                timer     <= 6'(SAR_SETTLE + SAR_VOTES - 1);
                votes     <= '0;
              end
            end

          RUN:
            if (start) state <= WRITE;
            else if (!locked) state <= CLOSE;
            else if (hop) begin
              state <= HOP_WRITE;
              sent  <= 1'b0;
            end else if (cal_start) state <= CAL;

          CAL:
            if (cal_stop && !locked) state <= CLOSE;
            else if (cal_stop || !cal_busy) state <= RUN;

          // The FCW is written while the loop still holds the old channel, so that it lands on
          // the agreed cycle in both domains, and the codes change only after it has landed.
          HOP_WRITE:
            if (!sent) begin
              if (!fcw_busy) sent <= 1'b1;
            end else if (!fcw_busy) begin
              state <= HOP_LOAD;
              timer <= 6'(PRESET_CYCLES - 1);
              if (code_valid) begin
                band_code  <= code_band;
                threshold  <= {code_vint, 4'd8};
                sar_needed <= 1'b0;
                rescale    <= 1'b1;
              end else begin
                threshold  <= {6'd32, 4'd0};
                sar_needed <= 1'b1;
              end
            end

          HOP_LOAD:
            if (timer != '0) timer <= timer - 6'd1;
            else if (sar_needed) begin
              state <= PRESET;
              timer <= '0;
            end else begin
              state <= ALIGN;
              timer <= 6'(ALIGN_STEP - 1);
              steps <= '0;
            end

          MANUAL:
            if (!manual) state <= IDLE;
            else if (fcw_commit) manual_write <= 1'b1;
            else if (!fcw_busy) manual_write <= 1'b0;

          default: state <= IDLE;
        endcase
      end
    end

endmodule
