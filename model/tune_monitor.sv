// Tuning window monitor

`timescale 1ps / 1fs

module tune_monitor
  import alsspll_model_pkg::*;
(
  input  logic    monitor_en,
  input  logic    div400,
  input  var real vctrl,
  input  var real plate,
  input  var real current,
  input  var real updated_s,
  input  int      mode,
  input  int      stamp,
  output logic    above_mid,
  output logic    out_of_window
);

  logic above_state = 0, outside_state = 0, enabled = 0;
  logic above_pending = 0, outside_pending = 0;
  int above_generation = 0, outside_generation = 0;

  initial load();

  // Compare vctrl at every filter update and every div400 edge
  // Each output follows a comparison that holds for monitor_delay_s (inertial delay), so the
  // short excursions of vctrl during single pump pulses do not pass, as in a comparator slower
  // than the pulse. 2.5 ns of div400 resolves a crossing well inside that delay.
  always @(stamp or div400) begin
    real now, v;
    now = $realtime * 1e-12;
    v = filter_vctrl(mode, vctrl, plate, current, now - updated_s);
    if ((v > vmid) != above_pending) begin
      above_pending = (v > vmid);
      above_generation++;
      fork settle_above(above_pending, above_generation); join_none
    end
    if ((v < window_low || v > window_high) != outside_pending) begin
      outside_pending = (v < window_low || v > window_high);
      outside_generation++;
      fork settle_outside(outside_pending, outside_generation); join_none
    end
  end

  task automatic settle_above(input logic value, input int generation);
    #(monitor_delay_s * 1e12);
    if (generation == above_generation) above_state = value;
  endtask

  task automatic settle_outside(input logic value, input int generation);
    #(monitor_delay_s * 1e12);
    if (generation == outside_generation) outside_state = value;
  endtask

  // Comparators settle a delay after they are powered
  always @(monitor_en) enabled <= #(monitor_delay_s * 1e12) (monitor_en === 1'b1);

  assign above_mid = enabled && (monitor_en === 1'b1) && above_state;
  assign out_of_window = enabled && (monitor_en === 1'b1) && outside_state;

endmodule
