// Start-up sequencer

`timescale 1ns / 1ps

module sequencer #(
  // The oscillator's tail gate sits behind a 0.5 MHz noise filter and settles
  // about 2 us after the bias turns on. clk100 runs only once the tank has
  // started, 0.4 to 0.7 us after the bias, so BIAS then counts 1.92 us more.
  parameter int BIAS_CYCLES         = 192,
  parameter int PRESET_CYCLES       = 5,
  parameter int TRIAL_CYCLES        = 50,
  parameter int CHECK_CYCLES        = 25,
  parameter int RAIL_CYCLES         = 20,
  parameter int HELPER_CYCLES       = 50,
  parameter int RELOCK_CYCLES       = 150,
  parameter int HANDOVER_CYCLES     = 150,
  parameter int LOCK_TIMEOUT_CYCLES = 1024,
  parameter int GATE_RESET_DELAY    = 2,
  parameter int KEEP_ON_DELAY       = 4,
  parameter int RELOCK_TRIES        = 2
) (
  input  logic       clk,
  input  logic       rst_n,

  // synchronised inputs
  input  logic       enable,
  input  logic       reference_valid,
  input  logic       above_mid,
  input  logic       out_of_window,
  input  logic       lock_detect,
  input  logic       lock_loss,

  // register fields in the clk100 domain
  input  logic       restart,
  input  logic       manual_band,
  input  logic       helper_only,
  input  logic       output_force,
  input  logic [3:0] band_set,

  output logic [3:0] state,
  output logic [3:0] band,
  output logic       lock_enable,
  output logic       ss_en,
  output logic       helper_en,
  output logic       monitor_en,
  output logic       preset,
  output logic       out_en,
  output logic       gate_reset,
  output logic       keep_on,
  output logic       locked,
  output logic       cal_fail
);

  `include "alsspll_states.svh"

  localparam int TIMER_WIDTH = 10;
  localparam logic [3:0] BAND_START = 4'd8;

  // Sequence registers
  logic [TIMER_WIDTH-1:0] timer, timer_next;
  logic [3:0] state_next, band_next;
  logic       trial_loop, trial_loop_next;
  logic [1:0] bit_index, bit_index_next;
  logic       neighbour_tried, neighbour_tried_next;
  logic       long_helper, long_helper_next;
  logic       lock_reached, lock_reached_next;
  logic       output_on, output_on_next;
  logic [1:0] failures, failures_next;
  logic       locked_next;
  logic       go_search, go_helper, go_helper_long;
  logic       hold_allowed;
  logic       rail_hit;
  logic [4:0] rail_count;

  function automatic logic at_count(input logic [TIMER_WIDTH-1:0] value, input int count);
    return value == TIMER_WIDTH'(count - 1);
  endfunction

  // A trial ends on a rail only after out_of_window has held for RAIL_CYCLES.
  // When the helper closes, the PFD starts from any phase and drives vctrl
  // onto a rail for tens of ns in the direction of that phase, not of the
  // frequency error.
  assign rail_hit = rail_count == 5'(RAIL_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      rail_count <= '0;
    else if (!trial_loop || !out_of_window)
      rail_count <= '0;
    else if (!rail_hit)
      rail_count <= rail_count + 5'd1;
  end

  assign hold_allowed = (state == STATE_SEARCH) || (state == STATE_CHECK) ||
                        (state == STATE_HELPER) || (state == STATE_HANDOVER) ||
                        (state == STATE_LOCKED);

  // Next state
  always_comb begin
    state_next           = state;
    timer_next           = (timer == '1) ? timer : timer + 1'b1;
    band_next            = band;
    trial_loop_next      = trial_loop;
    bit_index_next       = bit_index;
    neighbour_tried_next = neighbour_tried;
    long_helper_next     = long_helper;
    lock_reached_next    = lock_reached;
    output_on_next       = output_on;
    failures_next        = failures;
    locked_next          = locked;
    go_search            = 1'b0;
    go_helper            = 1'b0;
    go_helper_long       = 1'b0;

    if (!enable) begin
      // Close the output gate before power goes
      if (state != STATE_OFF) begin
        state_next = STATE_OFF;
        timer_next = '0;
      end
      locked_next    = 1'b0;
      output_on_next = 1'b0;
    end else if (state == STATE_OFF || restart) begin
      state_next        = STATE_BIAS;
      timer_next        = '0;
      band_next         = BAND_START;
      lock_reached_next = 1'b0;
      output_on_next    = 1'b0;
      failures_next     = '0;
      locked_next       = 1'b0;
    end else if (hold_allowed && !reference_valid) begin
      // Hold on ref_missing and also on a broken ref_slow edge train
      state_next  = STATE_HOLD;
      timer_next  = '0;
      locked_next = 1'b0;
    end else begin
      case (state)
        STATE_BIAS:
          if (at_count(timer, BIAS_CYCLES)) begin
            state_next = STATE_REFERENCE;
            timer_next = '0;
          end

        STATE_REFERENCE:
          if (reference_valid)
            go_search = 1'b1;

        // Band search, one bit a trial from the MSB. A higher band code adds
        // bank capacitance and lowers the frequency. above_mid means the helper
        // pulled vctrl up because the oscillator is slow, so a lower code is
        // needed and the trial bit is cleared. A trial that hits a rail ends
        // early, and above_mid then tells which rail.
        STATE_SEARCH:
          if (!trial_loop) begin
            if (at_count(timer, PRESET_CYCLES)) begin
              trial_loop_next = 1'b1;
              timer_next      = '0;
            end
          end else if (rail_hit || at_count(timer, TRIAL_CYCLES)) begin
            band_next[bit_index] = !above_mid;
            trial_loop_next      = 1'b0;
            timer_next           = '0;
            if (bit_index == 2'd0) begin
              state_next           = STATE_CHECK;
              neighbour_tried_next = 1'b0;
            end else begin
              bit_index_next           = bit_index - 2'd1;
              band_next[bit_index - 1] = 1'b1;
            end
          end

        // Window check, with one trial on the neighbour band
        STATE_CHECK:
          if (!trial_loop) begin
            if (at_count(timer, PRESET_CYCLES)) begin
              trial_loop_next = 1'b1;
              timer_next      = '0;
            end
          end else if (rail_hit || (out_of_window &&
                       at_count(timer, neighbour_tried ? TRIAL_CYCLES : CHECK_CYCLES))) begin
            trial_loop_next = 1'b0;
            timer_next      = '0;
            if (neighbour_tried)
              state_next = STATE_FAIL;
            else if (above_mid) begin
              if (band == 4'd0)
                state_next = STATE_FAIL;
              else begin
                band_next            = band - 4'd1;
                neighbour_tried_next = 1'b1;
              end
            end else begin
              if (band == 4'd15)
                state_next = STATE_FAIL;
              else begin
                band_next            = band + 4'd1;
                neighbour_tried_next = 1'b1;
              end
            end
          end else if (at_count(timer, neighbour_tried ? TRIAL_CYCLES : CHECK_CYCLES)) begin
            go_helper = 1'b1;
          end

        STATE_HELPER:
          if (!helper_only && at_count(timer, long_helper ? RELOCK_CYCLES : HELPER_CYCLES)) begin
            state_next = STATE_HANDOVER;
            timer_next = '0;
          end

        STATE_HANDOVER:
          if (at_count(timer, HANDOVER_CYCLES)) begin
            state_next = STATE_LOCKED;
            timer_next = '0;
          end

        // Lock watch, and relock after a loss or a failed capture
        STATE_LOCKED:
          if (locked) begin
            if (lock_loss) begin
              locked_next    = 1'b0;
              go_helper_long = 1'b1;
            end
          end else if (lock_detect) begin
            locked_next       = 1'b1;
            output_on_next    = 1'b1;
            lock_reached_next = 1'b1;
            failures_next     = '0;
          end else if (lock_loss || at_count(timer, LOCK_TIMEOUT_CYCLES)) begin
            if (failures == 2'(RELOCK_TRIES - 1)) begin
              failures_next = '0;
              if (manual_band)
                state_next = STATE_FAIL;
              else
                go_search = 1'b1;
            end else begin
              failures_next  = failures + 2'd1;
              go_helper_long = 1'b1;
            end
          end

        // Both pumps off until the reference is back
        STATE_HOLD:
          if (reference_valid) begin
            if (lock_reached)
              go_helper_long = 1'b1;
            else
              go_search = 1'b1;
          end

        STATE_FAIL: ;

        default: begin
          state_next = STATE_OFF;
          timer_next = '0;
        end
      endcase
    end

    // Enter the search, or the helper on BAND_SET in manual mode
    if (go_search) begin
      timer_next = '0;
      if (manual_band) begin
        state_next       = STATE_HELPER;
        band_next        = band_set;
        long_helper_next = (state == STATE_HOLD);
      end else begin
        state_next           = STATE_SEARCH;
        trial_loop_next      = 1'b0;
        bit_index_next       = 2'd3;
        band_next            = BAND_START;
        neighbour_tried_next = 1'b0;
        lock_reached_next    = 1'b0;
        output_on_next       = 1'b0;
        failures_next        = '0;
      end
    end

    if (go_helper || go_helper_long) begin
      state_next       = STATE_HELPER;
      timer_next       = '0;
      long_helper_next = go_helper_long;
    end
  end

  // Sequence state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= STATE_OFF;
      timer           <= '1;
      band            <= BAND_START;
      trial_loop      <= 1'b0;
      bit_index       <= 2'd3;
      neighbour_tried <= 1'b0;
      long_helper     <= 1'b0;
      lock_reached    <= 1'b0;
      output_on       <= 1'b0;
      failures        <= '0;
      locked          <= 1'b0;
    end else begin
      state           <= state_next;
      timer           <= timer_next;
      band            <= band_next;
      trial_loop      <= trial_loop_next;
      bit_index       <= bit_index_next;
      neighbour_tried <= neighbour_tried_next;
      long_helper     <= long_helper_next;
      lock_reached    <= lock_reached_next;
      output_on       <= output_on_next;
      failures        <= failures_next;
      locked          <= locked_next;
    end
  end

  // Registered controls to the analog blocks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lock_enable <= 1'b0;
      ss_en       <= 1'b0;
      helper_en   <= 1'b0;
      monitor_en  <= 1'b0;
      preset      <= 1'b0;
      out_en      <= 1'b0;
      gate_reset  <= 1'b1;
      keep_on     <= 1'b0;
      cal_fail    <= 1'b0;
    end else begin
      lock_enable <= state_next == STATE_LOCKED;
      ss_en       <= (state_next == STATE_HANDOVER) || (state_next == STATE_LOCKED);
      helper_en   <= (state_next == STATE_HELPER) ||
                     (((state_next == STATE_SEARCH) || (state_next == STATE_CHECK)) && trial_loop_next);
      monitor_en  <= (state_next == STATE_SEARCH) || (state_next == STATE_CHECK);
      preset      <= (state_next == STATE_BIAS) ||
                     (((state_next == STATE_SEARCH) || (state_next == STATE_CHECK)) && !trial_loop_next);
      out_en      <= (state_next != STATE_OFF) && (output_force || output_on_next);
      gate_reset  <= (state_next == STATE_OFF) && (timer_next >= TIMER_WIDTH'(GATE_RESET_DELAY));
      keep_on     <= !((state_next == STATE_OFF) && (timer_next >= TIMER_WIDTH'(KEEP_ON_DELAY)));
      cal_fail    <= state_next == STATE_FAIL;
    end
  end

endmodule
