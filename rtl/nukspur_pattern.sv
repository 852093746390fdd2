// Cancellation pattern: phase accumulator, sine table and DAC code on ck_ref.
module nukspur_pattern (
  input  logic        ck_ref,
  input  logic        rst_n,
  input  logic [19:0] step_in,   // FCW fraction, 2^-20 units
  input  logic        apply,
  input  logic        apply_next,    // apply in the next cycle
  input  logic        apply_ahead,   // apply in two cycles
  input  logic        reload_next,   // reload, taken into phase two cycles later
  input  logic [19:0] reload_offset,
  input  logic [5:0]  amp,
  input  logic        amp_on,    // amp counts, else the code is zero
  input  logic [7:0]  theta,     // 2 pi / 256 units
  output logic [6:0]  dac,       // sign (1 sinks), magnitude
  output logic [19:0] phase      // phi_R,frac behind the code in dac
);

  localparam int TABLE_BITS = 14;
  localparam real TWO_PI = 6.283185307179586;

  // Fourteen fraction bits are the fewest for which the table product rounds to
  // round(A sin) at every amplitude and index.
  function automatic logic [TABLE_BITS:0] sine_magnitude(input int k);
    real s;
    s = $sin(TWO_PI * k / 256.0);
    if (s < 0.0) s = -s;
    return (TABLE_BITS + 1)'($rtoi(s * (1 << TABLE_BITS) + 0.5));
  endfunction

  logic [TABLE_BITS:0] sine_table [256];

  for (genvar k = 0; k < 256; k++) begin : g_table
    localparam logic [TABLE_BITS:0] ENTRY = sine_magnitude(k);
    assign sine_table[k] = ENTRY;
  end

  logic [19:0]         step;
  logic [19:0]         step_now;
  logic [19:0]         reload_term;
  logic [19:0]         phase_next;     // phase after this cycle
  logic [19:0]         phase_ahead;    // phase after the next cycle
  logic [19:0]         phase_ahead_then;
  logic                running;
  logic                active;
  logic                active_then;
  logic                active_after;
  logic [7:0]          index;
  logic [TABLE_BITS:0] entry;
  logic                entry_negative;
  logic [20:0]         product;
  logic [5:0]          magnitude;

  // PHASE ACCUMULATOR
  // The unsigned fraction is added. Modulo 2^20 it equals the signed fraction in (-1/2, 1/2].
  // The accumulator runs two cycles ahead of phase, from the FCW handshake's stages, so that the
  // table is read from a register and the product has a cycle of its own. A reload is known
  // only a cycle ahead, so its offset reaches phase one cycle after reload_next, and it is added
  // only in a cycle where the accumulator runs, as before.
  assign active       = running || apply;
  assign step_now     = apply ? step_in : step;
  assign active_then  = active || apply_next;
  assign active_after = active_then || apply_ahead;
  assign reload_term  = (reload_next && active_then) ? reload_offset : 20'd0;

  // Both sums are formed and the apply flags pick one. The pick is written as gates, because
  // synthesis merges adders in front of a multiplexer into one with multiplexed operands.
  logic [19:0] sum_new_step, sum_old_step;
  logic        new_step;

  assign new_step     = apply || apply_next || apply_ahead;
  nukspur_sum #(.WIDTH(20), .TERMS(3)) u_sum_new_step (
    .a(phase_ahead), .b(step_in), .c(reload_term), .d('0), .sum(sum_new_step));
  nukspur_sum #(.WIDTH(20), .TERMS(3)) u_sum_old_step (
    .a(phase_ahead), .b(step), .c(reload_term), .d('0), .sum(sum_old_step));
  assign phase_ahead_then = (sum_new_step & {20{active_after && new_step}})
                          | (sum_old_step & {20{active_after && !new_step}})
                          | (phase_ahead  & {20{!active_after}});

  // TABLE AND SCALING
  // The entry is read a cycle before the code from the phase that the code belongs to, so theta
  // reaches the code a cycle after it changes and amp in the same cycle. amp_on low gives the
  // code of a zero amplitude, and is applied after the product to keep its decode off that path.
  assign index     = phase_ahead[19:12] + theta;
  assign product   = 21'(amp) * 21'(entry) + 21'(1 << (TABLE_BITS - 1));
  assign magnitude = 6'(product >> TABLE_BITS);

  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      step           <= '0;
      phase          <= '0;
      phase_next     <= '0;
      phase_ahead    <= '0;
      running        <= 1'b0;
      entry          <= '0;
      entry_negative <= 1'b0;
      dac            <= '0;
    end else begin
      step           <= step_now;
      phase          <= phase_next;
      phase_next     <= phase_ahead;
      phase_ahead    <= phase_ahead_then;
      running        <= active;
      entry          <= sine_table[index];
      entry_negative <= index[7];
      dac            <= amp_on ? {entry_negative && magnitude != '0, magnitude} : 7'd0;
    end

endmodule
