// Register block on ck_ref: control, FCW, codes per channel and the readback of the engine.
module nukspur_regs #(
  parameter logic [25:0] FCW_RESET = 26'd47 << 20
) (
  input  logic        ck_ref,
  input  logic        rst_n,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control
  output logic        start,
  output logic        hop,
  output logic        calibrate,
  output logic        manual,
  output logic        manual_cp_en,
  output logic        manual_preset,
  output logic        manual_cal_dither,
  output logic [4:0]  manual_band,
  output logic [9:0]  manual_threshold,
  output logic [25:0] fcw,
  output logic        fcw_commit,
  output logic [1:0]  pump_trim,
  output logic [3:0]  block_log2,
  output logic [3:0]  step_log2,
  output logic [7:0]  blocks,
  output logic [5:0]  quiet_index,

  // stored codes of the selected channel
  output logic        code_valid,
  output logic [4:0]  code_band,
  output logic [5:0]  code_vint,
  input  logic        code_store,
  input  logic [4:0]  store_band,
  input  logic [5:0]  store_vint,

  // cancellation state
  output logic        amp_write,
  output logic        theta_write,
  output logic        entry_write,
  output logic [2:0]  entry_address,
  input  logic [11:0] amp,
  input  logic [15:0] theta,
  input  logic [15:0] entry_rdata,

  // status
  input  logic        locked,
  input  logic        cal_sat,
  input  logic        busy,
  input  logic        fcw_busy,
  input  logic        early,
  input  logic        vcmp,
  input  logic [3:0]  state_code,
  input  logic [4:0]  band,
  input  logic [5:0]  vpre,
  input  logic [3:0]  vfine,
  input  logic [12:0] search_count
);

  // ADDRESS MAP
  localparam logic [4:0] CONTROL   = 5'h00;
  localparam logic [4:0] STATUS    = 5'h01;
  localparam logic [4:0] FCW_LOW   = 5'h02;
  localparam logic [4:0] FCW_HIGH  = 5'h03;
  localparam logic [4:0] CHANNEL   = 5'h04;
  localparam logic [4:0] BAND      = 5'h05;
  localparam logic [4:0] THRESHOLD = 5'h06;
  localparam logic [4:0] AMP       = 5'h07;
  localparam logic [4:0] THETA     = 5'h08;
  localparam logic [4:0] TRIM      = 5'h09;
  localparam logic [4:0] LMS       = 5'h0A;
  localparam logic [4:0] QUIET     = 5'h0B;
  localparam logic [4:0] SEARCH    = 5'h0C;

  logic [15:0] fcw_low_staged;
  logic [2:0]  channel;
  logic [11:0] code_table [8];   // {valid, V_int code, band}
  logic        write_code;
  logic [11:0] selected;

  assign write_code    = reg_we && reg_addr[4:3] == 2'b10;
  assign selected      = code_table[channel];
  assign code_valid    = selected[11];
  assign code_vint     = selected[10:5];
  assign code_band     = selected[4:0];

  assign amp_write     = reg_we && reg_addr == AMP;
  assign theta_write   = reg_we && reg_addr == THETA;
  assign entry_write   = reg_we && reg_addr[4:3] == 2'b11;
  assign entry_address = reg_addr[2:0];

  // WRITES
  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      start             <= 1'b0;
      hop               <= 1'b0;
      calibrate         <= 1'b0;
      manual            <= 1'b0;
      manual_cp_en      <= 1'b0;
      manual_preset     <= 1'b0;
      manual_cal_dither <= 1'b0;
      manual_band       <= 5'd16;
      manual_threshold  <= {6'd32, 4'd8};
      fcw_low_staged    <= FCW_RESET[15:0];
      fcw               <= FCW_RESET;
      fcw_commit        <= 1'b0;
      channel           <= '0;
      pump_trim         <= 2'd1;
      block_log2        <= 4'd4;
      step_log2         <= 4'd2;
      blocks            <= 8'd64;
      quiet_index       <= 6'd32;
      for (int i = 0; i < 8; i++) code_table[i] <= '0;
    end else begin
      start      <= 1'b0;
      hop        <= 1'b0;
      calibrate  <= 1'b0;
      fcw_commit <= 1'b0;

      if (reg_we)
        case (reg_addr)
          CONTROL: begin
            start             <= reg_wdata[0];
            hop               <= reg_wdata[1];
            calibrate         <= reg_wdata[2];
            manual            <= reg_wdata[3];
            manual_cp_en      <= reg_wdata[4];
            manual_preset     <= reg_wdata[5];
            manual_cal_dither <= reg_wdata[6];
          end
          FCW_LOW:   fcw_low_staged <= reg_wdata;
          FCW_HIGH: begin
            fcw        <= {reg_wdata[9:0], fcw_low_staged};
            fcw_commit <= 1'b1;
          end
          CHANNEL:   channel          <= reg_wdata[2:0];
          BAND:      manual_band      <= reg_wdata[4:0];
          THRESHOLD: manual_threshold <= {reg_wdata[5:0], reg_wdata[11:8]};
          TRIM:      pump_trim        <= reg_wdata[1:0];
          LMS: begin
            block_log2 <= reg_wdata[3:0];
            step_log2  <= reg_wdata[7:4];
            blocks     <= reg_wdata[15:8];
          end
          QUIET:     quiet_index <= reg_wdata[5:0];
          default: ;
        endcase

      // The sequencer's capture wins over a bus write in the same cycle.
      if (code_store)
        code_table[channel] <= {1'b1, store_vint, store_band};
      else if (write_code)
        code_table[reg_addr[2:0]] <= {reg_wdata[15], reg_wdata[10:0]};
    end

  // READS
  logic [11:0] code_read;
  logic [15:0] code_word;
  logic [15:0] fcw_low_word;
  logic [15:0] fcw_high_word;

  assign code_read     = code_table[reg_addr[2:0]];
  assign code_word     = {code_read[11], 4'b0, code_read[10:0]};
  assign fcw_low_word  = fcw[15:0];
  assign fcw_high_word = {6'b0, fcw[25:16]};

  always_comb
    case (reg_addr)
      CONTROL:   reg_rdata = {9'b0, manual_cal_dither, manual_preset, manual_cp_en, manual, 3'b0};
      STATUS:    reg_rdata = {4'b0, state_code, 2'b0, vcmp, early, fcw_busy, busy, cal_sat, locked};
      FCW_LOW:   reg_rdata = fcw_low_word;
      FCW_HIGH:  reg_rdata = fcw_high_word;
      CHANNEL:   reg_rdata = {13'b0, channel};
      BAND:      reg_rdata = {11'b0, band};
      THRESHOLD: reg_rdata = {4'b0, vfine, 2'b0, vpre};
      AMP:       reg_rdata = {4'b0, amp};
      THETA:     reg_rdata = theta;
      TRIM:      reg_rdata = {14'b0, pump_trim};
      LMS:       reg_rdata = {blocks, step_log2, block_log2};
      QUIET:     reg_rdata = {10'b0, quiet_index};
      SEARCH:    reg_rdata = {3'b0, search_count};
      5'h10, 5'h11, 5'h12, 5'h13, 5'h14, 5'h15, 5'h16, 5'h17:
                 reg_rdata = code_word;
      5'h18, 5'h19, 5'h1A, 5'h1B, 5'h1C, 5'h1D, 5'h1E, 5'h1F:
                 reg_rdata = entry_rdata;
      default:   reg_rdata = '0;
    endcase

endmodule
