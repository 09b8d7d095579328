// ----------------------------------------------------------------------
// ctrl_amplitude.sv  VCO amplitude code search on the swing comparator
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// The search moves one step at a time from the present code and keeps the
// lowest code that reads high, with the code below it read low. The set
// point sits half a nominal step below the target swing, so of the two
// codes around it the upper one is the nearer to the target.
module ctrl_amplitude #(
  parameter int CODE_BITS   = 6,
  parameter int START_CODE  = 27,
  parameter int FLOOR_CODE  = 0,
  parameter int STEP_CYCLES = 8
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 restart,
  input  logic                 search,
  input  logic                 swing_high,
  output logic [CODE_BITS-1:0] code,
  output logic                 done,
  output logic                 failed
);

  localparam logic [CODE_BITS-1:0] START = CODE_BITS'(START_CODE);
  localparam logic [CODE_BITS-1:0] FLOOR = CODE_BITS'(FLOOR_CODE);
  localparam logic [CODE_BITS-1:0] TOP   = {CODE_BITS{1'b1}};
  localparam int                   WAIT_BITS = $clog2(STEP_CYCLES);

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    FIRST = 2'd1,
    DOWN  = 2'd2,
    UP    = 2'd3
  } phase_t;

  phase_t               phase;
  logic [WAIT_BITS-1:0] wait_count;
  logic                 read;

  // The comparator passes two flops after the code, and the wait covers them.
  // Its first flop samples STEP_CYCLES - 2 cycles after the code edge, and
  // the code-set tail's search bench needs 8 cycles at ss_hot.
  assign read = (wait_count == WAIT_BITS'(STEP_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase      <= IDLE;
      wait_count <= '0;
      code       <= START;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else if (restart) begin
      phase      <= IDLE;
      wait_count <= '0;
      code       <= START;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else if (!search) begin
      phase      <= IDLE;
      wait_count <= '0;
      done       <= 1'b0;
      failed     <= 1'b0;
    end else if (phase == IDLE) begin
      if (!done && !failed)
        phase <= FIRST;
    end else if (!read) begin
      wait_count <= wait_count + 1'b1;
    end else begin
      wait_count <= '0;

      case (phase)
        // first read at the present code sets the direction
        FIRST:
          if (swing_high) begin
            if (code == FLOOR) begin
              phase  <= IDLE;
              failed <= 1'b1;
            end else begin
              phase <= DOWN;
              code  <= code - 1'b1;
            end
          end else if (code == TOP) begin
            phase  <= IDLE;
            failed <= 1'b1;
          end else begin
            phase <= UP;
            code  <= code + 1'b1;
          end

        // down until a code reads low, then back to the one above it
        DOWN:
          if (!swing_high) begin
            phase <= IDLE;
            code  <= code + 1'b1;
            done  <= 1'b1;
          end else if (code == FLOOR) begin
            phase  <= IDLE;
            failed <= 1'b1;
          end else begin
            code <= code - 1'b1;
          end

        // up until a code reads high
        UP:
          if (swing_high) begin
            phase <= IDLE;
            done  <= 1'b1;
          end else if (code == TOP) begin
            phase  <= IDLE;
            failed <= 1'b1;
          end else begin
            code <= code + 1'b1;
          end

        default: ;
      endcase
    end

endmodule
