// alsspll control logic

`timescale 1ns / 1ps

module alsspll_control (
  input  logic       clk100,
  input  logic       rst_n,
  input  logic       en,
  input  logic       ref_slow,
  input  logic       ref_missing,
  input  logic       in_window,
  input  logic       above_mid,
  input  logic       out_of_window,
  input  logic       sclk,
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,
  output logic [3:0] band,
  output logic       ss_en,
  output logic       helper_en,
  output logic       monitor_en,
  output logic       preset,
  output logic       out_en,
  output logic       gate_reset,
  output logic       keep_on,
  output logic       locked,
  output logic       lor,
  output logic       cal_fail
);

  logic       reset_n;
  logic       enable;
  logic       ref_slow_sync, ref_missing_sync, in_window_sync, above_mid_sync, out_of_window_sync;
  logic       reference_valid;
  logic       lock_enable, lock_detect, lock_loss;
  logic       restart, manual_band, helper_only, output_force;
  logic [3:0] band_set;
  logic [7:0] lock_count;
  logic [3:0] state;

  // Release reset two cycles after rst_n rises
  synchroniser u_reset_sync (
    .clk   (clk100),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (reset_n)
  );

  // Synchronise asynchronous inputs
  synchroniser #(.WIDTH(6), .RESET_VALUE(6'b010000)) u_input_sync (
    .clk   (clk100),
    .rst_n (reset_n),
    .d     ({en, ref_missing, ref_slow, in_window, above_mid, out_of_window}),
    .q     ({enable, ref_missing_sync, ref_slow_sync, in_window_sync, above_mid_sync, out_of_window_sync})
  );

  reference_monitor u_reference_monitor (
    .clk         (clk100),
    .rst_n       (reset_n),
    .ref_slow    (ref_slow_sync),
    .ref_missing (ref_missing_sync),
    .valid       (reference_valid),
    .lor         (lor)
  );

  lock_detector u_lock_detector (
    .clk        (clk100),
    .rst_n      (reset_n),
    .enable     (lock_enable),
    .in_window  (in_window_sync),
    .lock_count (lock_count),
    .lock       (lock_detect),
    .loss       (lock_loss)
  );

  sequencer u_sequencer (
    .clk             (clk100),
    .rst_n           (reset_n),
    .enable          (enable),
    .reference_valid (reference_valid),
    .above_mid       (above_mid_sync),
    .out_of_window   (out_of_window_sync),
    .lock_detect     (lock_detect),
    .lock_loss       (lock_loss),
    .restart         (restart),
    .manual_band     (manual_band),
    .helper_only     (helper_only),
    .output_force    (output_force),
    .band_set        (band_set),
    .state           (state),
    .band            (band),
    .lock_enable     (lock_enable),
    .ss_en           (ss_en),
    .helper_en       (helper_en),
    .monitor_en      (monitor_en),
    .preset          (preset),
    .out_en          (out_en),
    .gate_reset      (gate_reset),
    .keep_on         (keep_on),
    .locked          (locked),
    .cal_fail        (cal_fail)
  );

  registers u_registers (
    .sclk         (sclk),
    .csn          (csn),
    .mosi         (mosi),
    .miso         (miso),
    .rst_n        (rst_n),
    .clk          (clk100),
    .clk_rst_n    (reset_n),
    .locked       (locked),
    .lor          (lor),
    .cal_fail     (cal_fail),
    .state        (state),
    .band         (band),
    .restart      (restart),
    .manual_band  (manual_band),
    .helper_only  (helper_only),
    .output_force (output_force),
    .band_set     (band_set),
    .lock_count   (lock_count)
  );

endmodule
