// =============================================================================
// sdm_model.sv                      real-number model of the modulator core
// =============================================================================
// Differential volts throughout. Each integrator conserves the charge on its
// summing node from one end of phase 2 to the next:
//
//   Ci v[n+1] = Ci v[n] + Cs (u - y) + Cn e[n+1] - (Ci + Cp) e[n] + Qtrim + Qnoise
//
// with Cn = Cs + Ctrim + Ctop + Ci + Cp on the node in phase 2 and the OTA's
// input e = Vos + vn - f(v), where f(v) integrates 1/A over the output level.

`timescale 1ns / 1ps

module sdm_model #(
  parameter string  PARAMETERS = "model_parameters.txt",
  parameter integer SEED       = 1
) (
  input  logic       CLK,
  input  real        VIN,
  input  logic       SHORT,
  input  logic [5:0] TRIM,
  output logic       D
);

  localparam real    BOLTZMANN   = 1.380649e-23;
  localparam real    TWO_PI      = 6.283185307179586;
  localparam real    CLOCK_HZ    = 32.0e6;

  // OTA gain table: per-side output level from -0.36 V in 0.02 V steps
  localparam integer GAIN_POINTS = 37;
  localparam real    GAIN_FIRST  = -0.36;
  localparam real    GAIN_STEP   = 0.02;

  // f(v) on a finer grid of differential output level, extrapolated beyond
  localparam integer CURVE_POINTS = 1001;
  localparam real    CURVE_LIMIT  = 1.0;
  // Below this the OTA no longer holds its summing node; the table is extrapolated down to it
  localparam real    GAIN_FLOOR_DB = 6.0;

  // 1/f noise as a sum of first-order sections, two corners a decade
  localparam integer FLICKER_SECTIONS = 12;
  localparam real    FLICKER_LOWEST   = 31.6;
  localparam real    FLICKER_RATIO    = 3.1623;

  // ---------------------------------------------------------------- parameters
  localparam integer SCALARS = 23;
  localparam integer COUNT   = SCALARS + 2 * GAIN_POINTS;

  real    value [0:COUNT-1];
  bit     seen  [0:COUNT-1];

  function automatic string scalar_name(input integer index);
    case (index)
      0:  scalar_name = "temperature_k";
      1:  scalar_name = "vref_v";
      2:  scalar_name = "vtrim_v";
      3:  scalar_name = "cs1_f";
      4:  scalar_name = "ci1_f";
      5:  scalar_name = "ctop1_f";
      6:  scalar_name = "cp1_f";
      7:  scalar_name = "ctrim_unit_f";
      8:  scalar_name = "cs2_f";
      9:  scalar_name = "ci2_f";
      10: scalar_name = "ctop2_f";
      11: scalar_name = "cp2_f";
      12: scalar_name = "settle1_ns";
      13: scalar_name = "settle2_ns";
      14: scalar_name = "phase2_ns";
      15: scalar_name = "whole1_offset_v";
      16: scalar_name = "ota1_offset_v";
      17: scalar_name = "ota2_offset_v";
      18: scalar_name = "comp_offset_v";
      19: scalar_name = "ota1_white_v";
      20: scalar_name = "ota1_flicker_v2";
      21: scalar_name = "v1_start_v";
      22: scalar_name = "v2_start_v";
      default: scalar_name = "";
    endcase
  endfunction

  // ota1_gain_m036_db .. ota1_gain_p036_db, then ota2's
  function automatic string gain_name(input integer ota, input integer point);
    integer millivolts;
    millivolts = (point - (GAIN_POINTS - 1) / 2) * 2;
    gain_name = $sformatf("ota%0d_gain_%s%03d_db", ota, millivolts < 0 ? "m" : "p",
                          millivolts < 0 ? -millivolts : millivolts);
  endfunction

  function automatic integer index_of(input string name);
    integer index;
    index_of = -1;
    for (index = 0; index < SCALARS; index++)
      if (name == scalar_name(index)) index_of = index;
    for (index = 0; index < GAIN_POINTS; index++) begin
      if (name == gain_name(1, index)) index_of = SCALARS + index;
      if (name == gain_name(2, index)) index_of = SCALARS + GAIN_POINTS + index;
    end
  endfunction

  task automatic read_parameters;
    integer file, status, index, line_number;
    string  line, name, rest;
    real    number;

    for (index = 0; index < COUNT; index++) seen[index] = 0;
    file = $fopen(PARAMETERS, "r");
    if (file == 0) $fatal(1, "sdm_model: cannot open parameter file %s", PARAMETERS);

    line_number = 0;
    while (!$feof(file)) begin
      line = "";
      status = $fgets(line, file);
      line_number++;
      if (status == 0) continue;
      name = "";
      rest = "";
      status = $sscanf(line, "%s %s", name, rest);
      if (status <= 0 || name.len() == 0 || name.substr(0, 0) == "#") continue;
      if (status != 2 || $sscanf(rest, "%f", number) != 1)
        $fatal(1, "sdm_model: %s line %0d not read as 'name value': %s", PARAMETERS, line_number, line);
      index = index_of(name);
      if (index < 0) $fatal(1, "sdm_model: %s line %0d: unknown parameter %s", PARAMETERS, line_number, name);
      if (seen[index]) $fatal(1, "sdm_model: %s line %0d: %s given twice", PARAMETERS, line_number, name);
      if (number != number || number > 1.0e300 || number < -1.0e300)
        $fatal(1, "sdm_model: %s line %0d: %s is not a finite number", PARAMETERS, line_number, name);
      value[index] = number;
      seen[index] = 1;
    end
    $fclose(file);

    for (index = 0; index < COUNT; index++)
      if (!seen[index]) begin
        if (index < SCALARS) name = scalar_name(index);
        else name = gain_name(index < SCALARS + GAIN_POINTS ? 1 : 2, (index - SCALARS) % GAIN_POINTS);
        $fatal(1, "sdm_model: %s has no %s", PARAMETERS, name);
      end
  endtask

  // ---------------------------------------------------------------- random numbers
  // xorshift64 and Box-Muller, so a seed gives the same record on every simulator
  logic [63:0] state;
  real         spare;
  bit          has_spare;

  task automatic uniform(output real z);
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    state = state ^ (state << 17);
    z = ($itor({1'b0, state[63:33]}) + 0.5) / 2147483648.0;
  endtask

  task automatic gaussian(output real z);
    real radius, angle;
    if (has_spare) begin
      z = spare;
      has_spare = 0;
    end else begin
      uniform(radius);
      uniform(angle);
      radius = $sqrt(-2.0 * $ln(radius));
      angle = TWO_PI * angle;
      z = radius * $cos(angle);
      spare = radius * $sin(angle);
      has_spare = 1;
    end
  endtask

  // ---------------------------------------------------------------- OTA transfer
  // f(v): OTA input needed for differential output v, the integral of 1/A(v)
  real curve [0:1][0:CURVE_POINTS-1];

  function automatic real gain_at(input integer ota, input real level);
    real position, fraction, slope, decibels;
    integer point, base;
    base = SCALARS + (ota - 1) * GAIN_POINTS;
    position = (level - GAIN_FIRST) / GAIN_STEP;
    if (position <= 0.0) begin
      slope = value[base] - value[base + 1];
      decibels = value[base] + slope * (-position);
    end else if (position >= GAIN_POINTS - 1) begin
      slope = value[base + GAIN_POINTS - 1] - value[base + GAIN_POINTS - 2];
      decibels = value[base + GAIN_POINTS - 1] + slope * (position - (GAIN_POINTS - 1));
    end else begin
      point = $rtoi(position);
      fraction = position - point;
      decibels = value[base + point] * (1.0 - fraction) + value[base + point + 1] * fraction;
    end
    if (decibels < GAIN_FLOOR_DB) decibels = GAIN_FLOOR_DB;
    gain_at = $pow(10.0, decibels / 20.0);
  endfunction

  task automatic build_curve(input integer ota);
    integer point, middle;
    real step, level;
    middle = (CURVE_POINTS - 1) / 2;
    step = 2.0 * CURVE_LIMIT / (CURVE_POINTS - 1);
    curve[ota - 1][middle] = 0.0;
    for (point = middle + 1; point < CURVE_POINTS; point++) begin
      level = (point - middle - 0.5) * step;
      curve[ota - 1][point] = curve[ota - 1][point - 1] + step / gain_at(ota, level / 2.0);
    end
    for (point = middle - 1; point >= 0; point--) begin
      level = (point - middle + 0.5) * step;
      curve[ota - 1][point] = curve[ota - 1][point + 1] - step / gain_at(ota, level / 2.0);
    end
  endtask

  function automatic real input_for(input integer ota, input real output_level);
    real position, fraction, step;
    integer point;
    step = 2.0 * CURVE_LIMIT / (CURVE_POINTS - 1);
    position = (output_level + CURVE_LIMIT) / step;
    if (position < 0.0)
      input_for = curve[ota - 1][0] + (output_level + CURVE_LIMIT) / gain_at(ota, -CURVE_LIMIT / 2.0);
    else if (position >= CURVE_POINTS - 1)
      input_for = curve[ota - 1][CURVE_POINTS - 1] + (output_level - CURVE_LIMIT) / gain_at(ota, CURVE_LIMIT / 2.0);
    else begin
      point = $rtoi(position);
      fraction = position - point;
      input_for = curve[ota - 1][point] * (1.0 - fraction) + curve[ota - 1][point + 1] * fraction;
    end
  endfunction

  // Ci v + Cn f(v) = target, by Newton from the last output
  function automatic real balance(input integer ota, input real ci, input real cn, input real target,
                                input real start);
    real level, residual, slope;
    integer iteration;
    level = start;
    for (iteration = 0; iteration < 8; iteration++) begin
      residual = ci * level + cn * input_for(ota, level) - target;
      slope = ci + cn / gain_at(ota, level / 2.0);
      level = level - residual / slope;
    end
    balance = level;
  endfunction

  // ---------------------------------------------------------------- loop state
  real v1, v2, e1, e2;
  real flicker [0:FLICKER_SECTIONS-1];
  real flicker_pole [0:FLICKER_SECTIONS-1];
  real flicker_drive [0:FLICKER_SECTIONS-1];
  real settled1, settled2, injection1;

  real cs1, ci1, ctop1, cp1, unit, cs2, ci2, ctop2, cp2, kelvin;

  initial begin : start
    integer section;
    real corner, sigma, draw;

    read_parameters();
    kelvin = value[0];
    cs1 = value[3];  ci1 = value[4];  ctop1 = value[5];  cp1 = value[6];  unit = value[7];
    cs2 = value[8];  ci2 = value[9];  ctop2 = value[10]; cp2 = value[11];
    if (cs1 <= 0.0 || ci1 <= 0.0 || cs2 <= 0.0 || ci2 <= 0.0)
      $fatal(1, "sdm_model: capacitances Cs and Ci must be positive");
    if (ctop1 < 0.0 || cp1 < 0.0 || ctop2 < 0.0 || cp2 < 0.0 || unit < 0.0 || kelvin < 0.0)
      $fatal(1, "sdm_model: parasitics, trim unit and temperature must not be negative");
    if (value[12] < 0.0 || value[13] < 0.0 || value[14] <= 0.0)
      $fatal(1, "sdm_model: settling times must not be negative");

    build_curve(1);
    build_curve(2);

    // Residual settling error at the end of phase 2, as if settling were
    // exponential; a settling time of 0 stands for complete settling
    settled1 = value[12] > 0.0 ? 1.0 - $pow(1000.0, -value[14] / value[12]) : 1.0;
    settled2 = value[13] > 0.0 ? 1.0 - $pow(1000.0, -value[14] / value[13]) : 1.0;

    // Offset of the first integrator that is not OTA1's: switch charge injection
    injection1 = value[15] - value[16] * (cs1 + ctop1) / cs1;

    state = 64'h9E37_79B9_7F4A_7C15 ^ (64'(SEED) * 64'hBF58_476D_1CE4_E5B9);
    if (state == 0) state = 64'h1;
    has_spare = 0;

    // 1/f sections: a corner fc and variance K ln(ratio) each sum to K / f
    sigma = $sqrt(value[20] * $ln(FLICKER_RATIO));
    for (section = 0; section < FLICKER_SECTIONS; section++) begin
      corner = FLICKER_LOWEST * $pow(FLICKER_RATIO, section);
      flicker_pole[section] = $exp(-TWO_PI * corner / CLOCK_HZ);
      flicker_drive[section] = sigma * $sqrt(1.0 - flicker_pole[section] * flicker_pole[section]);
      gaussian(draw);
      flicker[section] = sigma * draw;
    end

    v1 = value[21];
    v2 = value[22];
    e1 = value[16] - input_for(1, v1);
    e2 = value[17] - input_for(2, v2);
    D = 1'b0;
  end

  // ---------------------------------------------------------------- one clock cycle
  always @(posedge CLK) begin : cycle
    integer section, magnitude, code;
    real u, y, draw, noise1, trim_charge, ktc1, ktc2;
    real switched1, node1, node2, target, level1, level2, start1;
    bit  decision;

    // Comparator on the held v2, then the DAC level for this cycle
    decision = v2 > value[18];
    D <= decision;
    y = decision ? value[1] : -value[1];
    u = SHORT ? 0.0 : VIN;

    // Trim: sign and magnitude, a positive code adding to the input
    magnitude = TRIM[4:0];
    code = TRIM[5] ? -magnitude : magnitude;
    trim_charge = code * unit * value[2];
    switched1 = cs1 + magnitude * unit + ctop1;

    // Noise: kT/C of Cs and the selected units, OTA1 white and 1/f. OTA2's
    // noise is left out, since the first integrator's gain shapes it away.
    gaussian(draw);
    ktc1 = $sqrt(4.0 * BOLTZMANN * kelvin * (cs1 + magnitude * unit)) * draw;
    gaussian(draw);
    ktc2 = $sqrt(4.0 * BOLTZMANN * kelvin * cs2) * draw;
    gaussian(draw);
    noise1 = value[19] * draw;
    for (section = 0; section < FLICKER_SECTIONS; section++) begin
      gaussian(draw);
      flicker[section] = flicker_pole[section] * flicker[section] + flicker_drive[section] * draw;
      noise1 = noise1 + flicker[section];
    end

    // First integrator
    node1 = switched1 + ci1 + cp1;
    target = ci1 * v1 - (ci1 + cp1) * e1 + cs1 * (u + injection1 - y) + trim_charge + ktc1
             + node1 * (value[16] + noise1);
    start1 = v1;
    level1 = balance(1, ci1, node1, target, v1);
    level1 = v1 + (level1 - v1) * settled1;

    // Second integrator, on v1 as held through phase 1
    node2 = cs2 + ctop2 + ci2 + cp2;
    target = ci2 * v2 - (ci2 + cp2) * e2 + cs2 * (start1 - y) + ktc2 + node2 * value[17];
    level2 = balance(2, ci2, node2, target, v2);
    level2 = v2 + (level2 - v2) * settled2;

    e1 = value[16] + noise1 - input_for(1, level1);
    e2 = value[17] - input_for(2, level2);
    v1 = level1;
    v2 = level2;
  end

endmodule
