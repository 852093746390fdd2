// Sum of two to four signed words, kept whole in synthesis.
(* keep_hierarchy *)
module nukspur_sum #(
  parameter int WIDTH = 24,
  parameter int TERMS = 4    // 3 leaves d out, 2 leaves c and d out
) (
  input  logic signed [WIDTH-1:0] a,
  input  logic signed [WIDTH-1:0] b,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic signed [WIDTH-1:0] c,
  input  logic signed [WIDTH-1:0] d,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic signed [WIDTH-1:0] sum
);

  if (TERMS == 2) begin : g_two
    assign sum = a + b;
  end else if (TERMS == 3) begin : g_three
    assign sum = a + b + c;
  end else begin : g_four
    assign sum = a + b + c + d;
  end

endmodule
