// ----------------------------------------------------------------------
// ctrl_reset_sync.sv  Asynchronous assert, synchronous release
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_reset_sync (
  input  logic clk,
  input  logic rst_n,
  output logic rst_n_sync
);

  logic first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first      <= 1'b0;
      rst_n_sync <= 1'b0;
    end else begin
      first      <= 1'b1;
      rst_n_sync <= first;
    end

endmodule
