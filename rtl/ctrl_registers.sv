// ----------------------------------------------------------------------
// ctrl_registers.sv  APB register block in the pclk domain
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_registers #(
  parameter int COUNT_BITS = 10,
  parameter int CODE_BITS  = 6,
  parameter int START_CODE = 27
) (
  input  logic                  pclk,
  input  logic                  rst_n,

  // APB slave, zero wait states
  input  logic                  psel,
  input  logic                  penable,
  input  logic                  pwrite,
  input  logic [7:0]            paddr,
  input  logic [31:0]           pwdata,
  output logic [31:0]           prdata,
  output logic                  pready,

  // control
  output logic [1:0]            mode,
  output logic                  override_en,
  output logic [2:0]            override_band,
  output logic                  trim_override,
  output logic [1:0]            trim_value,
  output logic                  amp_override,
  output logic [CODE_BITS-1:0]  amp_value,
  output logic                  sel1,

  // status, already in the pclk domain
  input  logic                  lock,
  input  logic                  lor,
  input  logic                  fail,
  input  logic                  clk_fail,
  input  logic                  dll_locked,
  input  logic [2:0]            band,
  input  logic [3:0]            state,
  input  logic [COUNT_BITS-1:0] last_count,
  input  logic [7:0]            rail_steps,
  input  logic [CODE_BITS-1:0]  amp
);

  // ----------------------------------------------------------------------
  // Map
  // ----------------------------------------------------------------------
  localparam logic [7:0] ADDR_MODE   = 8'h00;
  localparam logic [7:0] ADDR_BAND   = 8'h04;
  localparam logic [7:0] ADDR_TRIM   = 8'h08;
  localparam logic [7:0] ADDR_STATUS = 8'h0C;
  localparam logic [7:0] ADDR_COUNT  = 8'h10;
  localparam logic [7:0] ADDR_RAIL   = 8'h14;
  localparam logic [7:0] ADDR_AMP    = 8'h18;

  localparam logic [1:0] MODE_BYPASS = 2'd1;

  logic write;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // ----------------------------------------------------------------------
  // Writable registers
  // ----------------------------------------------------------------------
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      mode          <= 2'd0;
      override_en   <= 1'b0;
      override_band <= 3'd4;
      trim_override <= 1'b0;
      trim_value    <= 2'b00;
      amp_override  <= 1'b0;
      amp_value     <= CODE_BITS'(START_CODE);
    end else if (write) begin
      case (paddr)
        ADDR_MODE: mode <= pwdata[1:0];
        ADDR_BAND: {override_en, override_band} <= pwdata[3:0];
        ADDR_TRIM: {trim_override, trim_value} <= pwdata[2:0];
        ADDR_AMP:  {amp_override, amp_value} <= pwdata[CODE_BITS:0];
        default: ;
      endcase
    end

  // A decoded and registered select, because the mode word can pass
  // through the bypass code while it changes from 3 to 0.
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n)
      sel1 <= 1'b0;
    else
      sel1 <= (mode == MODE_BYPASS);

  // ----------------------------------------------------------------------
  // Read
  // ----------------------------------------------------------------------
  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite)
      case (paddr)
        ADDR_MODE:   prdata[1:0]             = mode;
        ADDR_BAND:   prdata[3:0]             = {override_en, override_band};
        ADDR_TRIM:   prdata[2:0]             = {trim_override, trim_value};
        ADDR_STATUS: prdata[12:0]            = {dll_locked, state, 1'b0, band, clk_fail, fail | clk_fail, lor, lock};
        ADDR_COUNT:  prdata[COUNT_BITS-1:0]  = last_count;
        ADDR_RAIL:   prdata[7:0]             = rail_steps;
        ADDR_AMP:    prdata[CODE_BITS+8:0]   = {amp, 1'b0, amp_override, amp_value};
        default: ;
      endcase
  end

endmodule
