// Lock and loss-of-lock detection from the edges of ck_ref and ck_fb.
module nukspur_lock_detect #(
  parameter int WINDOW_STAGES = 8,     // half-width of the phase window, in delay cells
  parameter int STAGE_PS      = 125,
  parameter int GOOD_WINDOWS  = 4,
  parameter int PERSIST       = 32     // cycles of a one-count difference before lock is lost
) (
  input  logic       ck_ref,
  input  logic       rst_ref_n,
  input  logic       ck_fb,
  input  logic       rst_fb_n,
  input  logic       enable,
  output logic       locked,
  output logic       edge_in_window,   // last reference edge had one feedback edge in its window
  output logic [7:0] difference        // running count difference since lock, two's complement
);

  // PHASE WINDOW
  // fb_toggle changes on every rising ck_fb edge. Both samples are taken WINDOW_STAGES cells
  // after the rising ck_ref edge, one of fb_toggle and one of fb_toggle delayed by twice that,
  // so they differ exactly when one feedback edge lies within the window either side of the
  // reference edge. The delay lines set the window (1 ns with the defaults).
  logic fb_toggle;
  logic fb_toggle_late;
  logic ck_ref_late;
  logic [1:0] sample_now;
  logic [1:0] sample_before;
  logic       hit;

  always_ff @(posedge ck_fb or negedge rst_fb_n)
    if (!rst_fb_n) fb_toggle <= 1'b0;
    else           fb_toggle <= ~fb_toggle;

  nukspur_delay #(
    .STAGES   (WINDOW_STAGES),
    .STAGE_PS (STAGE_PS)
  ) u_ref_delay (
    .a (ck_ref),
    .y (ck_ref_late)
  );

  nukspur_delay #(
    .STAGES   (2 * WINDOW_STAGES),
    .STAGE_PS (STAGE_PS)
  ) u_fb_delay (
    .a (fb_toggle),
    .y (fb_toggle_late)
  );

  // The first flop of each pair is a synchroniser. The pair's second flop feeds the ck_ref
  // domain across the line's delay, a path of one period less the window.
  always_ff @(posedge ck_ref_late or negedge rst_ref_n)
    if (!rst_ref_n) begin
      sample_now    <= '0;
      sample_before <= '0;
    end else begin
      sample_now    <= {sample_now[0], fb_toggle};
      sample_before <= {sample_before[0], fb_toggle_late};
    end

  always_ff @(posedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) hit <= 1'b0;
    else            hit <= sample_now[1] ^ sample_before[1];

  assign edge_in_window = hit;

  // FEEDBACK COUNT
  // Counted on the falling ck_fb edge and sampled Gray-coded on the falling ck_ref edge, which
  // in lock lies about 3 ns from every falling ck_fb edge.
  logic [7:0] fb_count;
  logic [7:0] fb_gray;
  logic [7:0] gray_sampled;
  logic [7:0] gray_ref;
  logic [7:0] fb_binary;
  logic [7:0] ref_count;
  logic [7:0] count_offset;

  always_ff @(negedge ck_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 8'd1;
      fb_gray  <= (fb_count + 8'd1) ^ ((fb_count + 8'd1) >> 1);
    end

  always_ff @(negedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) gray_sampled <= '0;
    else            gray_sampled <= fb_gray;

  always_ff @(posedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      gray_ref  <= '0;
      ref_count <= '0;
    end else begin
      gray_ref  <= gray_sampled;
      ref_count <= ref_count + 8'd1;
    end

  for (genvar i = 0; i < 8; i++) begin : g_binary
    assign fb_binary[i] = ^(gray_ref >> i);
  end

  // LOCK
  // Lock needs GOOD_WINDOWS windows of 32 cycles in a row with every edge in its window. The
  // count difference is then kept from that moment, so a small frequency error builds up until
  // it is seen. Jitter near a slip makes the difference flicker, so one count must persist.
  logic [4:0] cycle;
  logic       window_good;
  logic [2:0] good_windows;
  logic [5:0] persist_count;
  logic [7:0] difference_now;
  logic       lose;

  assign difference_now = fb_binary - ref_count - count_offset;
  assign lose = (difference_now != 8'd0 && difference_now != 8'd1 && difference_now != 8'hFF)
             || (persist_count == 6'(PERSIST - 1) && difference_now != 8'd0);

  always_ff @(posedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      cycle         <= '0;
      window_good   <= 1'b1;
      good_windows  <= '0;
      locked        <= 1'b0;
      count_offset  <= '0;
      persist_count <= '0;
      difference    <= '0;
    end else if (!enable) begin
      cycle         <= '0;
      window_good   <= 1'b1;
      good_windows  <= '0;
      locked        <= 1'b0;
      persist_count <= '0;
      difference    <= '0;
    end else if (!locked) begin
      cycle       <= cycle + 5'd1;
      window_good <= (cycle == 5'd31) ? 1'b1 : window_good && hit;
      if (cycle == 5'd31) begin
        if (!(window_good && hit)) begin
          good_windows <= '0;
        end else if (good_windows == 3'(GOOD_WINDOWS - 1)) begin
          locked       <= 1'b1;
          count_offset <= fb_binary - ref_count;
          good_windows <= '0;
        end else begin
          good_windows <= good_windows + 3'd1;
        end
      end
    end else begin
      difference    <= difference_now;
      persist_count <= (difference_now == 8'd0) ? 6'd0 : persist_count + 6'd1;
      if (lose) begin
        locked        <= 1'b0;
        cycle         <= '0;
        window_good   <= 1'b1;
        persist_count <= '0;
      end
    end

endmodule
