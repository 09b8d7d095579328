// ----------------------------------------------------------------------
// ctrl_ref_counter.sv  Free-running Gray counter on the reference
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_ref_counter #(
  parameter int WIDTH = 10
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + 1'b1;

  // The Gray word is registered so that exactly one bit toggles per edge.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
