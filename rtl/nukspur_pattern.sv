// Cancellation pattern: phase accumulator, sine table and DAC code on ck_ref.
module nukspur_pattern (
  input  logic        ck_ref,
  input  logic        rst_n,
  input  logic [19:0] step_in,   // FCW fraction, 2^-20 units
  input  logic        apply,
  input  logic        apply_next,    // apply in the next cycle
  input  logic        reload_next,   // reload in the next cycle
  input  logic [19:0] reload_offset,
  input  logic [5:0]  amp,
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
  logic [19:0]         step_then;
  logic [19:0]         phase_next;     // phase after this cycle, registered a cycle ahead
  logic [19:0]         phase_then;
  logic                running;
  logic                active;
  logic                active_then;
  logic [7:0]          index;
  logic [TABLE_BITS:0] entry;
  logic [20:0]         product;
  logic [5:0]          magnitude;
  logic                negative;

  // PHASE ACCUMULATOR
  // The unsigned fraction is added. Modulo 2^20 it equals the signed fraction in (-1/2, 1/2].
  // The accumulator runs one cycle ahead of phase, from the apply and reload of the next cycle,
  // so that no adder of the phase lies in front of the table.
  assign active      = running || apply;
  assign step_now    = apply ? step_in : step;
  assign active_then = active || apply_next;
  assign step_then   = apply_next ? step_in : step_now;
  assign phase_then  = active_then ? phase_next + step_then + (reload_next ? reload_offset : 20'd0)
                                   : phase_next;

  // TABLE AND SCALING
  // The code is computed from phase_next so that the registered code and phase belong together.
  assign index     = phase_next[19:12] + theta;
  assign entry     = sine_table[index];
  assign product   = 21'(amp) * 21'(entry) + 21'(1 << (TABLE_BITS - 1));
  assign magnitude = 6'(product >> TABLE_BITS);
  assign negative  = index[7] && (magnitude != '0);

  always_ff @(posedge ck_ref or negedge rst_n)
    if (!rst_n) begin
      step       <= '0;
      phase      <= '0;
      phase_next <= '0;
      running    <= 1'b0;
      dac        <= '0;
    end else begin
      step       <= step_now;
      phase      <= phase_next;
      phase_next <= phase_then;
      running    <= active;
      dac        <= {negative, magnitude};
    end

endmodule
