// Track-and-hold detector

`timescale 1ps / 1fs

module sampler
  import alsspll_model_pkg::*;
(
  input  logic    ref_clk,
  input  logic    running,
  input  var real phase,
  input  var real phase_s,
  input  var real base_vctrl,
  input  var real base_plate,
  input  var real base_current,
  input  int      base_mode,
  input  int      base_band,
  output var real held,
  output var real held_phase
);

  real amplitude;

  initial begin
    load();
    held = 0.0;
    held_phase = 0.0;
  end

  // Hold the tank at the rising edge
  // The base is read 1 fs after the edge, so that an oscillator update at the edge itself has
  // settled; the phase is still taken at the edge.
  always @(posedge ref_clk) begin
    real edge_s, cycles;
    edge_s = $realtime * 1e-12;
    #0.001;
    if (running) begin
      cycles = phase + tank_advance(base_band, base_mode, base_vctrl, base_plate, base_current, edge_s - phase_s);
      amplitude = kpd_v_per_s / (2.0 * 3.14159265358979 * vco_frequency(base_band, base_vctrl));
      held_phase = cycles - $floor(cycles + 0.5);
      held = amplitude * $sin(2.0 * 3.14159265358979 * cycles);
      if (held > held_limit_v) held = held_limit_v;
      if (held < -held_limit_v) held = -held_limit_v;
    end else begin
      held_phase = 0.0;
      held = 0.0;
    end
  end

endmodule
