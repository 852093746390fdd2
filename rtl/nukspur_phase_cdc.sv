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
  output logic        reload,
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

  // REFERENCE SIDE
  assign accept = request && !busy;
  assign busy   = pending || (toggle != ack_ref);

  always_ff @(posedge ck_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      toggle  <= 1'b0;
      stage   <= '0;
      pending <= 1'b0;
      mark    <= '0;
      reload  <= 1'b0;
    end else begin
      stage  <= {stage[1:0], accept};
      reload <= 1'b0;
      if (accept) begin
        toggle  <= ~toggle;
        pending <= 1'b1;
      end
      if (stage[2]) mark <= pattern_phase;
      if (pending && !stage[2] && !stage[1] && !stage[0] && !accept && toggle == ack_ref) begin
        pending <= 1'b0;
        reload  <= 1'b1;
      end
    end

  // The offset is read one cycle after the acknowledge, while the snapshot stands still.
  assign reload_offset = snapshot - mark;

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
