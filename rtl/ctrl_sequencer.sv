// ----------------------------------------------------------------------
// ctrl_sequencer.sv  Start-up, band search, lock and reference watch
// ----------------------------------------------------------------------
`timescale 1ns / 1ps

module ctrl_sequencer #(
  parameter int COUNT_BITS  = 10,
  parameter int CODE_BITS   = 6,
  parameter int START_CODE  = 27,
  parameter int FLOOR_CODE  = 0,
  parameter int STEP_CYCLES = 8
) (
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic [COUNT_BITS-1:0] ref_count,
  input  logic                  vwin_low,
  input  logic                  vwin_high,
  input  logic                  dll_locked,
  input  logic [1:0]            mode,
  input  logic                  override_en,
  input  logic [2:0]            override_band,
  input  logic                  swing_high,

  output logic [2:0]            band,
  output logic [CODE_BITS-1:0]  amp,
  output logic                  pump_en,
  output logic                  park,
  output logic                  sel0,
  output logic                  lor,
  output logic                  lock,
  output logic                  fail,
  output logic [3:0]            state_code,
  output logic [COUNT_BITS-1:0] last_count,
  output logic [7:0]            rail_steps,
  output logic [1:0]            trim_auto,
  output logic                  heartbeat
);

  // ----------------------------------------------------------------------
  // Timing and thresholds, in cycles of clk and counts of the reference
  // ----------------------------------------------------------------------
  localparam int START_CYCLES   = 48;    // the park driver parks vtune within 200 ns (park_settle); 40 gave 0.9 mW more in the flow's power estimate
  localparam int DLL_CYCLES     = 1000;  // 10 us, far beyond the line's 0.1 to 0.2 us lock
  localparam int SETTLE_CYCLES  = 16;
  localparam int KEPT_CYCLES    = 17;
  localparam int WINDOW_CYCLES  = 64;
  localparam int TIMEOUT_CYCLES = 500;
  localparam int STALL_CYCLES   = 8;
  localparam int RESUME_CYCLES  = 16;

  localparam int TARGET         = 256;
  localparam int TOLERANCE      = 4;
  localparam int LOCK_SUM       = 1;
  localparam int UNLOCK_SUM     = 2;
  localparam int TRIM_COUNTS    = 2;

  localparam logic [1:0] MODE_AUTOMATIC = 2'd0;

  typedef enum logic [3:0] {
    START     = 4'd0,
    SETTLE    = 4'd1,
    COUNT     = 4'd2,
    DECIDE    = 4'd3,
    PULL_IN   = 4'd4,
    LOCKED    = 4'd5,
    NO_REF    = 4'd6,
    FAILED    = 4'd7,
    KEPT_BAND = 4'd8,
    AMPLITUDE = 4'd9
  } state_t;

  localparam int SW = COUNT_BITS + 3;   // signed count errors and sums
  localparam int DW = COUNT_BITS + 1;   // count distances from the target

  state_t                  state;
  logic [9:0]              timer;
  logic [8:0]              close_timer;
  logic [1:0]              step;
  logic [2:0]              trial;
  logic [2:0]              result;
  logic [2:0]              band_search;
  logic [COUNT_BITS-1:0]   window_start;
  logic [COUNT_BITS-1:0]   count_low;
  logic [COUNT_BITS-1:0]   count_high;
  logic                    retried;
  logic [2:0]              windows;
  logic signed [SW-1:0]    error_1;
  logic signed [SW-1:0]    error_2;
  logic [6:0]              rail_run;

  // ----------------------------------------------------------------------
  // Window count and its error
  // ----------------------------------------------------------------------
  logic [COUNT_BITS-1:0]   count_now;
  logic signed [SW-1:0]    error_now;
  logic signed [SW-1:0]    error_sum;
  logic [SW-1:0]           sum_magnitude;
  logic                    window_end;

  assign count_now     = ref_count - window_start;
  assign error_now     = $signed({3'b000, count_now}) - SW'(TARGET);
  assign error_sum     = error_now + error_1 + error_2;
  assign sum_magnitude = error_sum[SW-1] ? SW'(-error_sum) : SW'(error_sum);
  assign window_end    = (timer == 10'(WINDOW_CYCLES - 1));

  // ----------------------------------------------------------------------
  // Band choice after the neighbour count
  // ----------------------------------------------------------------------
  function automatic logic [DW-1:0] distance(input logic [COUNT_BITS-1:0] count);
    distance = (count >= COUNT_BITS'(TARGET)) ? {1'b0, count} - DW'(TARGET)
                                              : DW'(TARGET) - {1'b0, count};
  endfunction

  logic [DW-1:0] distance_low;
  logic [DW-1:0] distance_high;
  logic                take_high;
  logic [DW-1:0] best_distance;

  // On a tie the lower band is kept, because the tuning curve is steeper
  // above vpark and the same frequency error then costs less vctrl.
  assign distance_low  = distance(count_low);
  assign distance_high = distance(count_high);
  assign take_high     = (result != 3'd7) && (distance_high < distance_low);
  assign best_distance = take_high ? distance_high : distance_low;

  logic signed [SW-1:0] chosen_error;

  assign chosen_error = $signed({3'b000, take_high ? count_high : count_low}) - SW'(TARGET);

  // ----------------------------------------------------------------------
  // Binary step and rail step decisions
  // ----------------------------------------------------------------------
  logic       keep;
  logic [2:0] found;
  logic       up;

  assign keep  = (count_now >= COUNT_BITS'(TARGET));
  assign found = keep ? trial : result;
  assign up    = vwin_high;

  // ----------------------------------------------------------------------
  // Reference watch
  // ----------------------------------------------------------------------
  logic [COUNT_BITS-1:0] previous_count;
  logic [3:0]            stall;
  logic [4:0]            advance;
  logic                  moving;
  logic                  lor_set;

  assign moving  = (ref_count != previous_count);
  assign lor_set = !lor && !moving && (stall == 4'(STALL_CYCLES - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous_count <= '0;
      stall          <= '0;
      advance        <= '0;
      lor            <= 1'b0;
    end else begin
      previous_count <= ref_count;
      if (moving) begin
        stall   <= '0;
        advance <= (advance == 5'd31) ? advance : advance + 1'b1;
      end else begin
        stall   <= (stall == 4'd15) ? stall : stall + 1'b1;
        advance <= '0;
      end
      if (lor_set)
        lor <= 1'b1;
      else if (lor && moving && advance == 5'(RESUME_CYCLES - 1))
        lor <= 1'b0;
    end

  // ----------------------------------------------------------------------
  // Amplitude code
  // ----------------------------------------------------------------------
  logic amp_done;
  logic amp_failed;

  // Every start counts its bands at the start code, and a failed sequence
  // leaves it too, because a comparator stuck low would otherwise hold the
  // tail at full scale.
  ctrl_amplitude #(
    .CODE_BITS   (CODE_BITS),
    .START_CODE  (START_CODE),
    .FLOOR_CODE  (FLOOR_CODE),
    .STEP_CYCLES (STEP_CYCLES)
  ) amplitude (
    .clk        (clk),
    .rst_n      (rst_n),
    .restart    (state == START || state == FAILED),
    .search     (state == AMPLITUDE),
    .swing_high (swing_high),
    .code       (amp),
    .done       (amp_done),
    .failed     (amp_failed)
  );

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= START;
      timer        <= '0;
      close_timer  <= '0;
      step         <= '0;
      trial        <= 3'd4;
      result       <= 3'd0;
      band_search  <= 3'd4;
      window_start <= '0;
      count_low    <= '0;
      count_high   <= '0;
      retried      <= 1'b0;
      windows      <= '0;
      error_1      <= '0;
      error_2      <= '0;
      rail_run     <= '0;
      pump_en      <= 1'b0;
      park         <= 1'b1;
      lock         <= 1'b0;
      fail         <= 1'b0;
      last_count   <= '0;
      rail_steps   <= '0;
      trim_auto    <= 2'b00;
    end else if (lor_set && state != FAILED) begin
      state   <= NO_REF;
      pump_en <= 1'b0;
      park    <= 1'b1;
      lock    <= 1'b0;
    end else if (!dll_locked && state != START && state != NO_REF && state != FAILED) begin
      // The taps are not held once the line drops its locked flag, so the
      // loop opens and the start waits for the flag again.
      state   <= START;
      timer   <= '0;
      pump_en <= 1'b0;
      park    <= 1'b1;
      lock    <= 1'b0;
    end else begin
      timer <= timer + 1'b1;

      case (state)
        // park wait, then the line's lock
        START:
          if (timer >= 10'(START_CYCLES - 1) && dll_locked) begin
            state       <= SETTLE;
            timer       <= '0;
            step        <= '0;
            trial       <= 3'd4;
            result      <= 3'd0;
            band_search <= 3'd4;
          end else if (timer == 10'(DLL_CYCLES - 1)) begin
            state <= FAILED;
            fail  <= 1'b1;
          end

        SETTLE:
          if (timer == 10'(SETTLE_CYCLES - 1)) begin
            state        <= COUNT;
            timer        <= '0;
            window_start <= ref_count;
          end

        // binary steps from the top bit, then the neighbour step
        COUNT:
          if (window_end) begin
            timer      <= '0;
            last_count <= count_now;
            if (step != 2'd3) begin
              if (step == 2'd2) begin
                result <= found;
                if (keep) begin
                  count_low <= count_now;
                  if (found == 3'd7) begin
                    state <= DECIDE;
                  end else begin
                    state       <= SETTLE;
                    step        <= 2'd3;
                    trial       <= found + 1'b1;
                    band_search <= found + 1'b1;
                  end
                end else begin
                  count_high  <= count_now;
                  state       <= SETTLE;
                  step        <= 2'd3;
                  trial       <= found;
                  band_search <= found;
                end
              end else begin
                result      <= found;
                state       <= SETTLE;
                step        <= step + 1'b1;
                trial       <= found | (3'd2 >> step);
                band_search <= found | (3'd2 >> step);
              end
            end else begin
              if (trial == result)
                count_low <= count_now;
              else
                count_high <= count_now;
              state <= DECIDE;
            end
          end

        // The window is timed on fb, so a slow band counts above 256. Two
        // counts or more above set trim0 (1.2 times the pump current), two
        // or more below set trim1 (0.8 times). The model trims the other
        // way, up for a fast band (case_sl7_trim_sign).
        DECIDE:
          if (best_distance <= DW'(TOLERANCE)) begin
            band_search <= take_high ? result + 1'b1 : result;
            if (chosen_error >= SW'(TRIM_COUNTS))
              trim_auto <= 2'b01;
            else if (chosen_error <= -SW'(TRIM_COUNTS))
              trim_auto <= 2'b10;
            else
              trim_auto <= 2'b00;
            state <= KEPT_BAND;
            timer <= '0;
          end else begin
            state <= FAILED;
            fail  <= 1'b1;
          end

        // The band output follows band_search one cycle later, so it is
        // final for KEPT_CYCLES - 1 cycles before the amplitude search.
        KEPT_BAND:
          if (timer == 10'(KEPT_CYCLES - 1)) begin
            state <= AMPLITUDE;
            timer <= '0;
          end

        AMPLITUDE:
          if (amp_failed) begin
            state <= FAILED;
            fail  <= 1'b1;
          end else if (amp_done) begin
            state        <= PULL_IN;
            park         <= 1'b0;
            pump_en      <= 1'b1;
            timer        <= '0;
            close_timer  <= '0;
            windows      <= '0;
            rail_run     <= '0;
            window_start <= ref_count;
          end

        // loop closed, windows back to back from the close
        PULL_IN, LOCKED: begin
          close_timer <= close_timer + 1'b1;

          if (windows != 3'd0 && (vwin_low || vwin_high))
            rail_run <= rail_run + 1'b1;
          else
            rail_run <= '0;

          if (window_end) begin
            timer        <= '0;
            last_count   <= count_now;
            window_start <= ref_count;
            error_1      <= error_now;
            error_2      <= error_1;
            if (windows != 3'd4)
              windows <= windows + 1'b1;
          end

          if (rail_run == 7'(WINDOW_CYCLES - 1) && (vwin_low || vwin_high)) begin
            if (state == LOCKED) begin
              if ((up && band_search == 3'd7) || (!up && band_search == 3'd0)) begin
                state <= FAILED;
                fail  <= 1'b1;
              end else begin
                band_search <= up ? band_search + 1'b1 : band_search - 1'b1;
                rail_steps  <= (rail_steps == 8'hFF) ? rail_steps : rail_steps + 1'b1;
                state       <= KEPT_BAND;
                timer       <= '0;
                park        <= 1'b1;
                pump_en     <= 1'b0;
              end
              lock <= 1'b0;
            end else begin
              state   <= START;
              if (retried) begin
                state <= FAILED;
                fail  <= 1'b1;
              end
              retried <= 1'b1;
              timer   <= '0;
              park    <= 1'b1;
              pump_en <= 1'b0;
            end
          end else if (state == PULL_IN) begin
            if (window_end && windows >= 3'd3 && sum_magnitude <= SW'(LOCK_SUM)
                && !vwin_low && !vwin_high) begin
              state   <= LOCKED;
              lock    <= 1'b1;
              retried <= 1'b0;
            end else if (close_timer == 9'(TIMEOUT_CYCLES - 1)) begin
              state   <= START;
              if (retried) begin
                state <= FAILED;
                fail  <= 1'b1;
              end
              retried <= 1'b1;
              timer   <= '0;
              park    <= 1'b1;
              pump_en <= 1'b0;
            end
          end else if (window_end && sum_magnitude >= SW'(UNLOCK_SUM)) begin
            state       <= PULL_IN;
            lock        <= 1'b0;
            close_timer <= '0;
            windows     <= '0;
          end
        end

        // The line was held in reset through lor and saw no edges, and
        // vctrl has left its lock point, so the return starts from the wait.
        NO_REF:
          if (!lor) begin
            state   <= START;
            timer   <= '0;
            retried <= 1'b0;
          end

        default: ;
      endcase
    end

  // ----------------------------------------------------------------------
  // Outputs
  // ----------------------------------------------------------------------
  logic [2:0] beat;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      band <= 3'd4;
      sel0 <= 1'b0;
      beat <= '0;
    end else begin
      band <= override_en ? override_band : band_search;
      sel0 <= lock && !lor && !lor_set && (mode == MODE_AUTOMATIC);
      beat <= beat + 1'b1;
    end

  // The heartbeat toggles every fourth cycle, so that pclk down to 30 MHz
  // still sees every level of it.
  assign heartbeat = beat[2];

  assign state_code = state;

endmodule
