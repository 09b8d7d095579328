// ----------------------------------------------------------------------
// ctrl_watchdog.sv  Logic clock start watchdog on pclk
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_watchdog #(
  parameter longint PCLK_HZ    = 100_000_000,
  parameter longint TIMEOUT_NS = 5000
) (
  input  logic pclk,
  input  logic rst_n,
  input  logic clk_alive,
  output logic clk_fail
);

  localparam longint LIMIT = (PCLK_HZ * TIMEOUT_NS + 999_999_999) / 1_000_000_000;
  localparam int     BITS  = $clog2(LIMIT + 1);

  logic [BITS-1:0] count;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      count    <= '0;
      clk_fail <= 1'b0;
    end else if (!clk_alive && !clk_fail) begin
      if (count == BITS'(LIMIT))
        clk_fail <= 1'b1;
      else
        count <= count + 1'b1;
    end

endmodule
