// =============================================================================
// model_tone.sv                     model run over a coherent sine input
// =============================================================================

`timescale 1ns / 1ps

module model_tone;

  localparam real PERIOD_NS = 31.25;
  localparam real TWO_PI    = 6.283185307179586;

  string  parameters, bits_file;
  integer seed, warm_up, cycles, points, tone_bin, file, cycle;
  real    amplitude, phase;

  logic       clk = 1'b0;
  real        vin = 0.0;
  logic       d;

  sdm_model #(.PARAMETERS("model_parameters.txt")) dut (
    .CLK(clk), .VIN(vin), .SHORT(1'b0), .TRIM(6'b000000), .D(d)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "model_tone: no +bits=FILE");
    if (!$value$plusargs("warm_up=%d", warm_up)) $fatal(1, "model_tone: no +warm_up=N");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tone: no +cycles=N");
    if (!$value$plusargs("points=%d", points)) $fatal(1, "model_tone: no +points=N");
    if (!$value$plusargs("tone_bin=%d", tone_bin)) $fatal(1, "model_tone: no +tone_bin=K");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tone: no +amplitude=V");
    if (!$value$plusargs("phase=%f", phase)) phase = 0.0;

    file = $fopen(bits_file, "w");
    if (file == 0) $fatal(1, "model_tone: cannot write %s", bits_file);

    // Input changes on the falling edge; the model samples it on the rising one
    for (cycle = 0; cycle < warm_up + cycles; cycle++) begin
      @(negedge clk);
      vin = amplitude * $sin(TWO_PI * tone_bin * (cycle - warm_up) / points + phase);
      @(posedge clk);
      #1;
      if (cycle >= warm_up) $fwrite(file, "%0d\n", d);
    end
    $fclose(file);
    $finish;
  end

endmodule
