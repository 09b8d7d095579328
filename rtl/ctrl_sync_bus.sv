// ----------------------------------------------------------------------
// ctrl_sync_bus.sv  Synchroniser for slowly changing multi-bit values
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// Every bit passes two flops, and the output takes the synchronised word
// only once it has been seen equal on two successive cycles. A word whose
// bits resolved on different cycles is therefore never passed on. The
// source must hold each value for at least four destination cycles, which
// holds for the registers and status words that use this block.
module ctrl_sync_bus #(
  parameter int             WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] second;
  logic [WIDTH-1:0] third;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first  <= RESET;
      second <= RESET;
      third  <= RESET;
      q      <= RESET;
    end else begin
      first  <= d;
      second <= first;
      third  <= second;
      if (second == third)
        q <= third;
    end

endmodule
