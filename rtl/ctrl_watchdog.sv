// ----------------------------------------------------------------------
// ctrl_watchdog.sv  Logic clock heartbeat watchdog on pclk
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// A heartbeat that keeps its level for TIMEOUT_NS raises clk_fail, which
// holds until reset. This covers a clock that never starts as well as one
// that stops later, because the heartbeat holds its reset level until clk
// runs.
module ctrl_watchdog #(
  parameter longint PCLK_HZ    = 100_000_000,
  parameter longint TIMEOUT_NS = 5000
) (
  input  logic pclk,
  input  logic rst_n,
  input  logic heartbeat,
  output logic clk_fail
);

  localparam longint LIMIT = (PCLK_HZ * TIMEOUT_NS + 999_999_999) / 1_000_000_000;
  localparam int     BITS  = $clog2(LIMIT + 1);

  logic [BITS-1:0] count;
  logic            previous;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      count    <= '0;
      previous <= 1'b0;
      clk_fail <= 1'b0;
    end else begin
      previous <= heartbeat;
      if (heartbeat != previous)
        count <= '0;
      else if (count == BITS'(LIMIT))
        clk_fail <= 1'b1;
      else if (!clk_fail)
        count <= count + 1'b1;
    end

endmodule
