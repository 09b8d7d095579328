// ----------------------------------------------------------------------
// kaiden_ctrl.sv  Control logic top of kaiden-clock
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

// ref is a SystemVerilog keyword, so the reference port is named ref_clk.
module kaiden_ctrl #(
  parameter longint PCLK_HZ    = 100_000_000,
  // codes of the code-set VCO tail
  parameter int     START_CODE = 27,
  parameter int     FLOOR_CODE = 0,
  // clk cycles a step of the amplitude search
  parameter int     STEP_CYCLES = 8
) (
  input  logic        rst_n,
  input  logic        clk,
  input  logic        ref_clk,
  input  logic        vwin_low,
  input  logic        vwin_high,
  input  logic        dll_locked,
  input  logic        swing_high,

  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,

  output logic [2:0]  band,
  output logic [5:0]  amp,
  output logic        pump_en,
  output logic        park,
  output logic        sel0,
  output logic        sel1,
  output logic        lor,
  output logic        lock,
  output logic        fail,
  output logic [1:0]  trim
);

  localparam int COUNT_BITS  = 10;
  localparam int CODE_BITS   = 6;
  localparam int STATUS_BITS = 3 + 3 + 4 + COUNT_BITS + 8 + CODE_BITS;

  localparam logic [CODE_BITS-1:0] START = CODE_BITS'(START_CODE);

  // ----------------------------------------------------------------------
  // Reset release, one synchroniser a domain
  // ----------------------------------------------------------------------
  logic clk_rst_n;
  logic ref_rst_n;
  logic pclk_rst_n;
  logic clk_fail;
  logic clk_domain_rst_n;

  // A dead clock holds the clk domain in reset until rst_n, so its outputs
  // return to their reset values even though no clk edge comes.
  assign clk_domain_rst_n = rst_n && !clk_fail;

  ctrl_reset_sync clk_reset  (.clk(clk),     .rst_n(clk_domain_rst_n), .rst_n_sync(clk_rst_n));
  ctrl_reset_sync ref_reset  (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  ctrl_reset_sync pclk_reset (.clk(pclk),    .rst_n(rst_n), .rst_n_sync(pclk_rst_n));

  // ----------------------------------------------------------------------
  // Reference domain
  // ----------------------------------------------------------------------
  logic [COUNT_BITS-1:0] ref_gray;

  ctrl_ref_counter #(.WIDTH(COUNT_BITS)) ref_counter (
    .ref_clk (ref_clk),
    .rst_n   (ref_rst_n),
    .gray    (ref_gray)
  );

  // ----------------------------------------------------------------------
  // Crossings into clk
  // ----------------------------------------------------------------------
  logic [COUNT_BITS-1:0] ref_gray_sync;
  logic [COUNT_BITS-1:0] ref_count;
  logic                  vwin_low_sync;
  logic                  vwin_high_sync;
  logic                  dll_locked_sync;
  logic                  swing_high_sync;
  logic [1:0]            mode;
  logic                  override_en;
  logic [2:0]            override_band;
  logic [1:0]            mode_sync;
  logic                  override_en_sync;
  logic [2:0]            override_band_sync;

  ctrl_sync #(.WIDTH(COUNT_BITS)) gray_sync (
    .clk(clk), .rst_n(clk_rst_n), .d(ref_gray), .q(ref_gray_sync)
  );

  for (genvar i = 0; i < COUNT_BITS; i++) begin : gray_to_binary
    assign ref_count[i] = ^(ref_gray_sync >> i);
  end

  ctrl_sync #(.WIDTH(2)) vwin_sync (
    .clk(clk), .rst_n(clk_rst_n),
    .d({vwin_high, vwin_low}), .q({vwin_high_sync, vwin_low_sync})
  );

  ctrl_sync dll_sync (
    .clk(clk), .rst_n(clk_rst_n), .d(dll_locked), .q(dll_locked_sync)
  );

  ctrl_sync swing_sync (
    .clk(clk), .rst_n(clk_rst_n), .d(swing_high), .q(swing_high_sync)
  );

  ctrl_sync_bus #(.WIDTH(6), .RESET(6'b00_0_100)) control_sync (
    .clk(clk), .rst_n(clk_rst_n),
    .d({mode, override_en, override_band}),
    .q({mode_sync, override_en_sync, override_band_sync})
  );

  // ----------------------------------------------------------------------
  // Logic clock domain
  // ----------------------------------------------------------------------
  logic                  fail_sequence;
  logic [3:0]            state;
  logic [COUNT_BITS-1:0] last_count;
  logic [7:0]            rail_steps;
  logic [1:0]            trim_auto;
  logic [CODE_BITS-1:0]  amp_code;
  logic                  heartbeat;

  ctrl_sequencer #(
    .COUNT_BITS  (COUNT_BITS),
    .CODE_BITS   (CODE_BITS),
    .START_CODE  (START_CODE),
    .FLOOR_CODE  (FLOOR_CODE),
    .STEP_CYCLES (STEP_CYCLES)
  ) sequencer (
    .clk           (clk),
    .rst_n         (clk_rst_n),
    .ref_count     (ref_count),
    .vwin_low      (vwin_low_sync),
    .vwin_high     (vwin_high_sync),
    .dll_locked    (dll_locked_sync),
    .mode          (mode_sync),
    .override_en   (override_en_sync),
    .override_band (override_band_sync),
    .swing_high    (swing_high_sync),
    .band          (band),
    .amp           (amp_code),
    .pump_en       (pump_en),
    .park          (park),
    .sel0          (sel0),
    .lor           (lor),
    .lock          (lock),
    .fail          (fail_sequence),
    .state_code    (state),
    .last_count    (last_count),
    .rail_steps    (rail_steps),
    .trim_auto     (trim_auto),
    .heartbeat     (heartbeat)
  );

  // ----------------------------------------------------------------------
  // Crossings into pclk
  // ----------------------------------------------------------------------
  logic                  heartbeat_sync;
  logic                  dll_status;
  logic                  lock_sync;
  logic                  lor_sync;
  logic                  fail_sync;
  logic [2:0]            band_sync;
  logic [3:0]            state_sync;
  logic [COUNT_BITS-1:0] last_count_sync;
  logic [7:0]            rail_steps_sync;
  logic [CODE_BITS-1:0]  amp_code_sync;

  ctrl_sync heartbeat_crossing (
    .clk(pclk), .rst_n(pclk_rst_n), .d(heartbeat), .q(heartbeat_sync)
  );

  // Taken from the pin, so the status shows the line's flag without clk.
  ctrl_sync dll_crossing (
    .clk(pclk), .rst_n(pclk_rst_n), .d(dll_locked), .q(dll_status)
  );

  ctrl_sync_bus #(.WIDTH(STATUS_BITS), .RESET({3'b000, 3'd4, 4'd0, {COUNT_BITS{1'b0}}, 8'd0, START})) status_sync (
    .clk(pclk), .rst_n(pclk_rst_n),
    .d({lock, lor, fail_sequence, band, state, last_count, rail_steps, amp_code}),
    .q({lock_sync, lor_sync, fail_sync, band_sync, state_sync, last_count_sync, rail_steps_sync, amp_code_sync})
  );

  // ----------------------------------------------------------------------
  // APB domain
  // ----------------------------------------------------------------------
  logic                 trim_override;
  logic [1:0]           trim_value;
  logic                 amp_override;
  logic [CODE_BITS-1:0] amp_value;

  logic [CODE_BITS-1:0] amp_status;

  ctrl_watchdog #(.PCLK_HZ(PCLK_HZ)) watchdog (
    .pclk      (pclk),
    .rst_n     (pclk_rst_n),
    .heartbeat (heartbeat_sync),
    .clk_fail  (clk_fail)
  );

  assign amp_status = clk_fail     ? START
                    : amp_override ? amp_value
                    :                amp_code_sync;

  ctrl_registers #(
    .COUNT_BITS (COUNT_BITS),
    .CODE_BITS  (CODE_BITS),
    .START_CODE (START_CODE)
  ) registers (
    .pclk          (pclk),
    .rst_n         (pclk_rst_n),
    .psel          (psel),
    .penable       (penable),
    .pwrite        (pwrite),
    .paddr         (paddr),
    .pwdata        (pwdata),
    .prdata        (prdata),
    .pready        (pready),
    .mode          (mode),
    .override_en   (override_en),
    .override_band (override_band),
    .trim_override (trim_override),
    .trim_value    (trim_value),
    .amp_override  (amp_override),
    .amp_value     (amp_value),
    .sel1          (sel1),
    .lock          (lock_sync),
    .lor           (lor_sync),
    .fail          (fail_sync),
    .clk_fail      (clk_fail),
    .dll_locked    (dll_status),
    .band          (band_sync),
    .state         (state_sync),
    .last_count    (last_count_sync),
    .rail_steps    (rail_steps_sync),
    .amp           (amp_status)
  );

  // The override is static while the loop runs, and both inputs are flops.
  assign trim = trim_override ? trim_value : trim_auto;

  // The start code comes from the pclk flop of the watchdog, because clk
  // may be dead. The override is static while the loop runs.
  assign amp = clk_fail     ? START
             : amp_override ? amp_value
             :                amp_code;

  // Both flags are flops that only rise until reset, so the OR cannot glitch.
  assign fail = fail_sequence | clk_fail;

endmodule
