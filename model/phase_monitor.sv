// Reference and lock-window monitor

`timescale 1ps / 1fs

module phase_monitor
  import alsspll_model_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  input  logic div400,
  output logic ref_slow,
  output logic ref_missing,
  output logic in_window
);

  int ref_count = 0;
  int missing_count = 0;
  real fb_last_s = -1.0;

  initial begin
    load();
    ref_slow = 0;
    ref_missing = 0;
    in_window = 0;
  end

  // Divide the reference by 8
  always @(posedge ref_clk) begin
    ref_count = (ref_count + 1) % 4;
    if (ref_count == 0) ref_slow = ~ref_slow;
  end

  // Count div400 between reference edges
  always @(posedge ref_clk) begin
    missing_count = 0;
    ref_missing = 0;
  end

  always @(posedge div400) begin
    if (missing_count < ref_missing_counts) missing_count++;
    if (missing_count >= ref_missing_counts) ref_missing = 1;
  end

  // Judge the window at the end of each one: fb within in_window_s of the reference edge
  always @(posedge fb) fb_last_s = $realtime * 1e-12;

  always @(posedge ref_clk) begin
    real edge_s;
    edge_s = $realtime * 1e-12;
    fork
      begin
        #(in_window_s * 1e12);
        in_window = (fb_last_s >= edge_s - in_window_s);
      end
    join_none
  end

endmodule
