// Reset test of nukspur_logic in Icarus: no output bit may be X or Z once reset is applied.
`timescale 1ps / 1ps

module tb_reset;

  localparam int T_REF    = 10000;
  localparam int T_FB     = 9370;   // free-running chain
  localparam int T_Q      = 425;    // divide-by-two output
  localparam int CYCLES   = 600;

  logic        rst_n;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic [15:0] reg_rdata;
  logic        locked, cal_sat;
  logic        ck_ref, ck_fb, ck_cnt;
  logic [4:0]  cnt_low;
  logic        early, vcmp;
  logic [4:0]  band;
  logic [3:0]  mod;
  logic [6:0]  dac;
  logic [5:0]  vpre;
  logic [3:0]  vfine;
  logic        preset, cp_en, cnt_en;
  logic [1:0]  pump_trim;

  nukspur_logic dut (.*);

  // CLOCKS AND ANALOG INPUTS
  initial begin
    ck_ref = 0;
    forever #(T_REF / 2) ck_ref = ~ck_ref;
  end

  initial begin
    ck_fb = 0;
    #3100;
    forever begin
      ck_fb = 1;
      #1075 ck_fb = 0;
      #(T_FB - 1075);
    end
  end

  initial begin
    cnt_low = '0;
    forever begin
      #(T_Q);
      if (cnt_en) cnt_low = cnt_low + 5'd1;
    end
  end

  assign ck_cnt = cnt_low[4];

  int early_seed = 5;
  int vcmp_seed  = 6;

  initial begin
    early = 0;
    vcmp  = 0;
    forever begin
      @(posedge ck_ref);
      #2000;
      early = 1'($random(early_seed));
      vcmp  = 1'($random(vcmp_seed));
    end
  end

  // UNKNOWN OUTPUT BITS
  // A bit counts once if it is X or Z 1 ps after any clock edge from the start of reset on.
  logic [48:0] outputs;
  logic [48:0] unknown = '0;
  bit          watching = 0;

  assign outputs = {reg_rdata, locked, cal_sat, band, mod, dac, vpre, vfine, preset, cp_en,
                    cnt_en, pump_trim};

  always @(ck_ref or ck_fb) begin
    #1;
    if (watching)
      for (int i = 0; i < 49; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  end

  // SEQUENCE
  // After reset the FCW is written and a cold start is given, and the read address steps
  // through the whole map.
  int count;

  task automatic write_register(input logic [4:0] address, input logic [15:0] value);
    @(negedge ck_ref);
    reg_addr  = address;
    reg_wdata = value;
    reg_we    = 1;
    @(negedge ck_ref);
    reg_we    = 0;
  endtask

  initial begin
    rst_n     = 0;
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 0;
    #100 watching = 1;
    #40000 rst_n = 1;
    repeat (20) @(posedge ck_ref);
    write_register(5'h02, 16'h4000);
    write_register(5'h03, 16'd47);
    write_register(5'h00, 16'h0001);
    for (int k = 0; k < CYCLES; k++) begin
      @(negedge ck_ref);
      reg_addr = 5'(k);
    end
    count = 0;
    for (int i = 0; i < 49; i++) count += unknown[i];
    $display("unknown_outputs = %0d", count);
    if (count != 0) $stop(0);
    $finish(0);
  end

endmodule
