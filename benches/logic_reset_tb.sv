// ----------------------------------------------------------------------
// logic_reset_tb.sv  Unknown output bits of kaiden_ctrl from reset on
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  logic        rst_n = 1'b1;
  logic        clk = 1'b0;
  logic        ref_clk = 1'b0;
  logic        pclk = 1'b0;
  logic        vwin_low = 1'b0;
  logic        vwin_high = 1'b0;
  logic        dll_locked = 1'b0;
  logic        swing_high = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'd0;

  logic [31:0] prdata;
  logic        pready;
  logic [2:0]  band;
  logic [5:0]  amp;
  logic        pump_en, park, sel0, sel1, lor, lock, fail;
  logic [1:0]  trim;

  kaiden_ctrl dut (.*);

  // ----------------------------------------------------------------------
  // Output watch
  // ----------------------------------------------------------------------
  localparam int BITS = 32 + 1 + 3 + 6 + 7 + 2;

  logic [BITS-1:0] outputs;
  logic [BITS-1:0] seen_unknown = '0;
  logic            watching = 1'b0;
  int              samples = 0;

  assign outputs = {prdata, pready, band, amp, pump_en, park, sel0, sel1, lor, lock, fail, trim};

  always #0.25 if (watching) begin
    samples = samples + 1;
    for (int i = 0; i < BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        seen_unknown[i] = 1'b1;
  end

  // ----------------------------------------------------------------------
  // Clocks, each started by its own phase below
  // ----------------------------------------------------------------------
  logic run_pclk = 1'b0, run_ref = 1'b0, run_clk = 1'b0;

  always #5    if (run_pclk) pclk = ~pclk;
  always #1.25 if (run_ref)  ref_clk = ~ref_clk;
  always #5    if (run_clk)  clk = ~clk;

  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // ----------------------------------------------------------------------
  // Phases
  // ----------------------------------------------------------------------
  initial begin
    // Sampling starts just after the reset edge, once its events have run.
    #1 rst_n = 1'b0;
    #0.01 watching = 1'b1;

    // reset, no clock at all
    #200;

    // each clock alone in reset, then all of them
    run_pclk = 1'b1;
    #100;
    run_ref = 1'b1;
    #100;
    run_clk = 1'b1;
    #100;

    // release with clk stopped, then reads over APB
    run_clk = 1'b0;
    dll_locked = 1'b1;
    #3 rst_n = 1'b1;
    #200;
    apb_read(8'h0C);
    apb_read(8'h10);

    // logic clock starts and the search begins
    run_clk = 1'b1;
    #2000;
    apb_read(8'h0C);

    // reset again in mid-search
    rst_n = 1'b0;
    #50;
    rst_n = 1'b1;
    #500;
    apb_read(8'h18);

    // clk stops, the watchdog fails and holds the clk domain in reset
    run_clk = 1'b0;
    #5500;
    run_clk = 1'b1;
    #200;
    apb_read(8'h0C);
    apb_read(8'h18);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("unknown_bits = %b", seen_unknown);
    $finish;
  end

endmodule
