// FCW register and its handshake from the ck_ref domain to the ck_fb domain.
module nukspur_fcw_cdc #(
  parameter logic [25:0] FCW_RESET = 26'd47 << 20
) (
  input  logic        ck_ref,
  input  logic        rst_ref_n,
  input  logic        ck_fb,
  input  logic        rst_fb_n,
  input  logic [25:0] fcw_in,
  input  logic        fcw_write,
  output logic        fcw_busy,
  output logic [25:0] fcw,        // held from the write to the next accepted write
  output logic        apply_ref,  // ck_ref cycle before the agreed rising edge
  output logic        apply_next, // ck_ref cycle before apply_ref
  output logic        apply_ahead, // ck_ref cycle before apply_next
  output logic        load_fb     // ck_fb cycle before the agreed falling edge
);

  logic       accept;
  logic       request;
  logic       request_launch;
  logic [2:0] stage;
  logic       request_fb;
  logic       request_seen;
  logic       fb_alive;
  logic       ack_ref;
  logic       fb_ready_ref;

  // REFERENCE SIDE
  assign accept = fcw_write && !fcw_busy;

  always_ff @(posedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      fcw     <= FCW_RESET;
      request <= 1'b0;
      stage   <= '0;
    end else begin
      stage <= {stage[1:0], accept};
      if (accept) begin
        fcw     <= fcw_in;
        request <= ~request;
      end
    end

  assign apply_ref  = stage[2];
  assign apply_next = stage[1];
  assign apply_ahead = stage[0];

  // The request leaves on the falling edge of ck_ref. In lock every falling ck_fb edge lies
  // 0.4 to 1.8 ns after a rising ck_ref edge, so the first synchroniser flop samples it at
  // least 3 ns from its change and the load lands on a known cycle. Half-cycle path.
  always_ff @(negedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) request_launch <= 1'b0;
    else            request_launch <= request;

  // FEEDBACK SIDE
  nukspur_sync #(
    .FALLING (1'b1)
  ) u_request_sync (
    .clk   (ck_fb),
    .rst_n (rst_fb_n),
    .d     (request_launch),
    .q     (request_fb)
  );

  always_ff @(negedge ck_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      request_seen <= 1'b0;
      fb_alive     <= 1'b0;
    end else begin
      request_seen <= request_fb;
      fb_alive     <= 1'b1;
    end

  assign load_fb = request_fb ^ request_seen;

  // ACKNOWLEDGE
  // Writes wait for the ck_fb domain to leave reset, because a request raised earlier would
  // reach the MASH late and break the agreed cycle.
  nukspur_sync u_ack_sync (
    .clk   (ck_ref),
    .rst_n (rst_ref_n),
    .d     (request_seen),
    .q     (ack_ref)
  );

  nukspur_sync u_ready_sync (
    .clk   (ck_ref),
    .rst_n (rst_ref_n),
    .d     (fb_alive),
    .q     (fb_ready_ref)
  );

  assign fcw_busy = (request != ack_ref) || !fb_ready_ref;

endmodule
