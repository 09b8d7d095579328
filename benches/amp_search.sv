// ----------------------------------------------------------------------
// amp_search.sv  Amplitude search logic for the co-simulated bench
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// The logic's own synchroniser and search, as kaiden_ctrl wires them, with
// ended raised HOLD_CYCLES after the search is done or has failed, so the
// deck can stop once the kept code has settled.
module amp_search #(
  parameter int START_CODE  = 27,
  parameter int FLOOR_CODE  = 0,
  parameter int HOLD_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       swing_high,
  output logic [5:0] code,
  output logic       done,
  output logic       failed,
  output logic       ended
);

  logic                           swing_high_sync;
  logic [$clog2(HOLD_CYCLES+1):0] held;

  ctrl_sync swing_sync (
    .clk(clk), .rst_n(rst_n), .d(swing_high), .q(swing_high_sync)
  );

  ctrl_amplitude #(
    .CODE_BITS(6), .START_CODE(START_CODE), .FLOOR_CODE(FLOOR_CODE)
  ) search (
    .clk(clk), .rst_n(rst_n), .restart(1'b0), .search(1'b1),
    .swing_high(swing_high_sync), .code(code), .done(done), .failed(failed)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      held <= '0;
    else if ((done || failed) && held != HOLD_CYCLES)
      held <= held + 1'b1;

  assign ended = (held == HOLD_CYCLES);

endmodule
