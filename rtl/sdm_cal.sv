// =============================================================================
// sdm_cal.sv                        start-up offset calibration of the modulator
// =============================================================================

module sdm_cal (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        D,
  output logic        SHORT,
  output logic [5:0]  TRIM,
  output logic [15:0] OFFSET_BEFORE,
  output logic [15:0] OFFSET_AFTER,
  output logic        DONE
);

  // ---------------------------------------------------------------- constants
  localparam int unsigned START_CYCLES  = 64;
  localparam int unsigned SETTLE_CYCLES = 32;
  localparam int unsigned READ_CYCLES   = 256;
  localparam int          MIDSCALE      = 8192;    // sinc2 sum at zero offset
  localparam int          HALF_LSB      = 5;       // 0.625 mV / 2 in sinc2 counts

  typedef enum logic [1:0] {SETTLE, READ, FINISHED} state_t;

  // Readings in order: code 0, magnitude bits 4 down to 0, final code
  typedef enum logic [2:0] {
    BEFORE = 3'd0,
    BIT4   = 3'd1,
    BIT3   = 3'd2,
    BIT2   = 3'd3,
    BIT1   = 3'd4,
    BIT0   = 3'd5,
    AFTER  = 3'd6
  } reading_t;

  state_t      state;
  reading_t    reading;
  logic [7:0]  count;
  logic [14:0] sum;
  logic        sign;
  logic [4:0]  magnitude;

  // ---------------------------------------------------------------- sinc2
  // Two cascaded 128-cycle moving sums read once after 256 samples weigh
  // sample k of the window by min(k, 256 - k). The weight is added directly,
  // which gives the same number without a 128-deep delay line.
  logic [7:0]  weight;
  logic [14:0] sum_next;
  logic [15:0] residual;
  logic        read_end;

  always_comb begin
    weight   = (count < 8'd128) ? count : 8'(9'd256 - {1'b0, count});
    sum_next = sum + (D ? 15'(weight) : 15'd0);
    residual = 16'(signed'({1'b0, sum_next}) - MIDSCALE);
    read_end = (state == READ) && (count == 8'(READ_CYCLES - 1));
  end

  // ---------------------------------------------------------------- SAR decision
  // A trial bit stays when the code overshoots the offset by at most half
  // an LSB, so the search ends at the nearest code.
  logic       keep;
  logic [4:0] trial;

  always_comb begin
    if (sign)
      keep = signed'(residual) >= -HALF_LSB;
    else
      keep = signed'(residual) <= HALF_LSB;

    case (reading)
      BIT4:    trial = 5'b10000;
      BIT3:    trial = 5'b01000;
      BIT2:    trial = 5'b00100;
      BIT1:    trial = 5'b00010;
      BIT0:    trial = 5'b00001;
      default: trial = 5'b00000;
    endcase
  end

  // ---------------------------------------------------------------- sequencer
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      state         <= SETTLE;
      reading       <= BEFORE;
      count         <= 8'(START_CYCLES - 1);
      sum           <= '0;
      sign          <= 1'b0;
      magnitude     <= '0;
      OFFSET_BEFORE <= '0;
      OFFSET_AFTER  <= '0;
      SHORT         <= 1'b1;
      DONE          <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          sum <= '0;
          if (count == 8'd0)
            state <= READ;
          else
            count <= count - 8'd1;
        end

        READ: begin
          sum   <= sum_next;
          count <= count + 8'd1;

          if (read_end) begin
            count <= 8'(SETTLE_CYCLES - 1);
            state <= SETTLE;

            case (reading)
              BEFORE: begin
                OFFSET_BEFORE <= residual;
                sign          <= signed'(residual) > 0;
                magnitude     <= 5'b10000;
                reading       <= BIT4;
              end

              AFTER: begin
                OFFSET_AFTER <= residual;
                SHORT        <= 1'b0;
                DONE         <= 1'b1;
                state        <= FINISHED;
              end

              default: begin
                magnitude <= (keep ? magnitude : magnitude & ~trial) | (trial >> 1);
                reading   <= reading_t'(reading + 3'd1);
              end
            endcase
          end
        end

        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- outputs
  // A zero code is given as +0 to avoid a sign bit with no magnitude.
  assign TRIM = {sign && (magnitude != 5'd0), magnitude};

endmodule
