// ----------------------------------------------------------------------
// ctrl_sync.sv  Two-flop synchroniser for single-bit flags
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_sync #(
  parameter int   WIDTH = 1,
  parameter logic RESET = 1'b0
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= {WIDTH{RESET}};
      q     <= {WIDTH{RESET}};
    end else begin
      first <= d;
      q     <= first;
    end

endmodule
