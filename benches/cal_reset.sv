// =============================================================================
// cal_reset.sv                      unknown outputs of sdm_cal after reset
// =============================================================================

`timescale 1ns / 1ps

module cal_reset;

  // ---------------------------------------------------------------- timing
  localparam real PERIOD       = 31.25;
  localparam int  RUN_CYCLES   = 3000;
  localparam int  RERESET_AT   = 700;

  logic        CLK;
  logic        RST_N;
  logic        D;
  logic        SHORT;
  logic [5:0]  TRIM;
  logic [15:0] OFFSET_BEFORE;
  logic [15:0] OFFSET_AFTER;
  logic        DONE;

  sdm_cal dut (.*);

  // Every output bit that is ever x or z once reset has been asserted
  logic [39:0] unknown;
  logic [39:0] outputs;
  logic        checking;
  logic [15:0] lfsr;

  assign outputs = {SHORT, TRIM, OFFSET_BEFORE, OFFSET_AFTER, DONE};

  function automatic logic [39:0] unknown_bits(input logic [39:0] value);
    for (int i = 0; i < 40; i++)
      unknown_bits[i] = (value[i] === 1'bx) || (value[i] === 1'bz);
  endfunction

  // ---------------------------------------------------------------- power-up
  // Clock, reset and comparator start unknown, as they do before the supply
  // and the clock generator have settled.
  initial begin
    CLK      = 1'bx;
    RST_N    = 1'bx;
    D        = 1'bx;
    unknown  = '0;
    checking = 1'b0;
    lfsr     = 16'hace1;

    #(3 * PERIOD);
    RST_N = 1'b0;
    #(PERIOD / 4);
    checking = 1'b1;

    #(2 * PERIOD);
    CLK = 1'b0;
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  // ---------------------------------------------------------------- stimulus
  // D stays unknown through reset and the first cycles after it, then
  // follows a pseudo-random bit stream. A second reset lands mid-reading.
  initial begin
    wait (CLK === 1'b0);
    repeat (4) @(posedge CLK);
    RST_N = 1'b1;

    repeat (8) @(posedge CLK);
    forever begin
      @(posedge CLK);
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      D    = lfsr[0];
    end
  end

  initial begin
    wait (RST_N === 1'b1);
    repeat (RERESET_AT) @(posedge CLK);
    #(PERIOD / 8) RST_N = 1'b0;
    repeat (3) @(posedge CLK);
    RST_N = 1'b1;
  end

  // ---------------------------------------------------------------- checks
  always @(outputs)
    if (checking)
      unknown |= unknown_bits(outputs);

  always @(posedge CLK or negedge CLK)
    if (checking)
      unknown |= unknown_bits(outputs);

  initial begin
    wait (RST_N === 1'b1);
    repeat (RUN_CYCLES) @(posedge CLK);
    unknown |= unknown_bits(outputs);

    $display("done = %0d", DONE);
    if (unknown[39])    $display("unknown SHORT");
    if (|unknown[38:33]) $display("unknown TRIM bits %b", unknown[38:33]);
    if (|unknown[32:17]) $display("unknown OFFSET_BEFORE bits %b", unknown[32:17]);
    if (|unknown[16:1])  $display("unknown OFFSET_AFTER bits %b", unknown[16:1]);
    if (unknown[0])     $display("unknown DONE");
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
