// Reload of the pattern's phi_R,frac from the MASH's 2 acc1 through a handshake.
module nukspur_phase_cdc (
  input  logic        ck_ref,
  input  logic        rst_ref_n,
  input  logic        ck_fb,
  input  logic        rst_fb_n,
  input  logic        request,
  input  logic [19:0] pattern_phase,
  input  logic [19:0] mash_phase,
  output logic        busy,
  output logic        reload_next,   // the pattern takes the offset on the next rising edge
  output logic [19:0] reload_offset
);

  // The toggle leaves and is caught exactly as the FCW request is, so in lock the MASH is
  // snapped on the falling ck_fb edge of the third reference cycle after the request. The
  // pattern's phase is marked on that cycle's rising edge, when it holds the value that
  // belongs to the snapped MASH state. The reload then adds the difference, whatever the
  // number of cycles the acknowledge took.
  logic        toggle;
  logic        toggle_launch;
  logic [2:0]  stage;
  logic        pending;
  logic [19:0] mark;
  logic        toggle_fb;
  logic        toggle_seen;
  logic [19:0] snapshot;
  logic        ack_ref;
  logic        accept;
  logic [19:0] mark_next;

  // REFERENCE SIDE
  assign accept      = request && !busy;
  assign busy        = pending || (toggle != ack_ref);
  assign reload_next = pending && stage == '0 && toggle == ack_ref;   // pending already rules out accept
  assign mark_next   = stage[2] ? pattern_phase : mark;

  always_ff @(posedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      toggle  <= 1'b0;
      stage   <= '0;
      pending <= 1'b0;
      mark          <= '0;
      reload_offset <= '0;
    end else begin
      stage  <= {stage[1:0], accept};
      mark   <= mark_next;
      if (accept) begin
        toggle  <= ~toggle;
        pending <= 1'b1;
      end
      if (reload_next) pending <= 1'b0;
      reload_offset <= snapshot - mark_next;
    end

  // The offset is registered every cycle and read with reload_next. The acknowledge reaches
  // ack_ref two flops after the snapshot was taken, so the snapshot stood still for the cycle
  // that computed it.

  always_ff @(negedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) toggle_launch <= 1'b0;
    else            toggle_launch <= toggle;

  // FEEDBACK SIDE
  nukspur_sync #(
    .FALLING (1'b1)
  ) u_request_sync (
    .clk   (ck_fb),
    .rst_n (rst_fb_n),
    .d     (toggle_launch),
    .q     (toggle_fb)
  );

  always_ff @(negedge ck_fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      toggle_seen <= 1'b0;
      snapshot    <= '0;
    end else begin
      toggle_seen <= toggle_fb;
      if (toggle_fb != toggle_seen) snapshot <= mash_phase;
    end

  // ACKNOWLEDGE
  nukspur_sync u_ack_sync (
    .clk   (ck_ref),
    .rst_n (rst_ref_n),
    .d     (toggle_seen),
    .q     (ack_ref)
  );

endmodule
