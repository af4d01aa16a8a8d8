// =============================================================================
// cal_bench.sv                      sdm_cal around the real-number model
// =============================================================================

`timescale 1ns / 1ps

module cal_bench #(
  parameter integer SEED = 1
);

  // ---------------------------------------------------------------- timing
  localparam real PERIOD       = 31.25;
  localparam int  LIMIT_CYCLES = 64 + 8 * (32 + 256) + 16;
  localparam int  HOLD_CYCLES  = 300;
  localparam int  WINDOW_START = 65;     // first sample of the code-0 reading
  localparam int  WINDOW       = 256;

  logic        CLK;
  logic        RST_N;
  logic        D;
  logic        SHORT;
  logic [5:0]  TRIM;
  logic [15:0] OFFSET_BEFORE;
  logic [15:0] OFFSET_AFTER;
  logic        DONE;

  // The model reads model_parameters.txt from the folder that vvp runs in.
  sdm_model #(.SEED(SEED)) model (
    .CLK, .VIN(0.0), .SHORT, .TRIM, .D
  );

  sdm_cal dut (.*);

  // ---------------------------------------------------------------- clock and reset
  initial begin
    CLK   = 1'b0;
    RST_N = 1'b0;
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  // ---------------------------------------------------------------- record
  // Cycles count falling edges after reset is released. The bits of the
  // code-0 reading are printed, so that the script can read them through
  // its own sinc2 sum.
  int          cycle;
  int          done_cycle;
  int          short_errors;
  string       window;

  initial begin
    cycle        = 0;
    done_cycle   = -1;
    short_errors = 0;
    window       = "";

    repeat (4) @(negedge CLK);
    #(PERIOD / 4) RST_N = 1'b1;

    while (cycle < LIMIT_CYCLES + HOLD_CYCLES) begin
      @(negedge CLK);
      cycle++;
      if (cycle >= WINDOW_START && cycle < WINDOW_START + WINDOW)
        window = {window, D ? "1" : "0"};
      #1;
      if (DONE && done_cycle < 0) done_cycle = cycle;
      if (SHORT !== !DONE) short_errors++;
    end
    check_hold();
  end

  // ---------------------------------------------------------------- hold
  // Outputs after DONE must stay where they were when it rose.
  task automatic check_hold;
    logic [5:0]  held_trim;
    logic [15:0] held_before;
    logic [15:0] held_after;
    int          changes;

    held_trim   = TRIM;
    held_before = OFFSET_BEFORE;
    held_after  = OFFSET_AFTER;
    changes     = 0;
    repeat (HOLD_CYCLES) begin
      @(negedge CLK);
      #1;
      if (TRIM !== held_trim || OFFSET_BEFORE !== held_before || OFFSET_AFTER !== held_after || DONE !== 1'b1)
        changes++;
    end

    $display("cal_window %s", window);
    $display("cal_result done_cycle=%0d trim=%0d before=%0d after=%0d short_errors=%0d hold_changes=%0d",
             done_cycle, TRIM, $signed(OFFSET_BEFORE), $signed(OFFSET_AFTER), short_errors, changes);
    $finish;
  endtask

endmodule
