// =============================================================================
// model_bench.sv                    model run at a DC level or a sine input
// =============================================================================

`timescale 1ns / 1ps

module model_bench;

  localparam real PERIOD_NS = 31.25;
  localparam real TWO_PI    = 6.283185307179586;

  string  bits_file;
  integer warm_up, cycles, points, tone_bin, code, shorted, file, cycle;
  real    level, amplitude;

  logic       clk = 1'b0;
  real        vin = 0.0;
  logic       short_inputs = 1'b0;
  logic [5:0] trim = 6'b000000;
  logic       d;

  sdm_model #(.PARAMETERS("model_parameters.txt")) dut (
    .CLK(clk), .VIN(vin), .SHORT(short_inputs), .TRIM(trim), .D(d)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  initial begin
    if (!$value$plusargs("bits=%s", bits_file)) $fatal(1, "model_bench: no +bits=FILE");
    if (!$value$plusargs("warm_up=%d", warm_up)) $fatal(1, "model_bench: no +warm_up=N");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_bench: no +cycles=N");
    if (!$value$plusargs("level=%f", level)) level = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 0;
    if (!$value$plusargs("points=%d", points)) points = 1;
    if (!$value$plusargs("short=%d", shorted)) shorted = 0;
    if (!$value$plusargs("code=%d", code)) code = 0;
    if (code < -31 || code > 31) $fatal(1, "model_bench: trim code %0d outside -31 to 31", code);
    if (points < 1) $fatal(1, "model_bench: %0d points", points);

    short_inputs = shorted != 0;
    trim = {code < 0, 5'(code < 0 ? -code : code)};

    file = $fopen(bits_file, "w");
    if (file == 0) $fatal(1, "model_bench: cannot write %s", bits_file);

    // Input changes on the falling edge; the model samples it on the rising one
    for (cycle = 0; cycle < warm_up + cycles; cycle++) begin
      @(negedge clk);
      vin = level + amplitude * $sin(TWO_PI * tone_bin * (cycle - warm_up) / points);
      @(posedge clk);
      #1;
      if (cycle >= warm_up) $fwrite(file, "%0d\n", d);
    end
    $fclose(file);
    $finish;
  end

endmodule
