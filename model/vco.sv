// LC oscillator with band bank

`timescale 1ps / 1fs

module vco
  import alsspll_model_pkg::*;
(
  input  logic       power,
  input  logic [3:0] band,
  input  var real    vctrl,
  input  var real    plate,
  input  var real    current,
  input  var real    updated_s,
  input  int         mode,
  input  int         stamp,
  output logic       tank8,
  output var real    phase,
  output var real    phase_s,
  output var real    frequency,
  output var real    base_vctrl,
  output var real    base_plate,
  output var real    base_current,
  output int         base_mode,
  output int         base_band
);

  // tank8 toggles every 4 tank cycles, the undelayed 800 MHz of the first two divider stages
  real target;
  int edge_generation = 0;
  logic running = 0;
  logic started = 0;
  int start_generation = 0;

  initial begin
    load();
    tank8 = 0;
    phase = 0.0;
    phase_s = 0.0;
    frequency = 0.0;
    base_vctrl = 0.0;
    base_plate = 0.0;
    base_current = 0.0;
    base_mode = FILTER_NORMAL;
    base_band = 0;
    target = 4.0;
  end

  // Phase at an absolute time, from the stored base
  function automatic real phase_at(input real t);
    if (!running) return phase;
    return phase + tank_advance(base_band, base_mode, base_vctrl, base_plate, base_current, t - phase_s);
  endfunction

  // Absolute time at which the tank reaches a phase, on the present base
  function automatic real time_of_phase(input real cycles);
    return phase_s + tank_time(base_band, base_mode, base_vctrl, base_plate, base_current, cycles - phase);
  endfunction

  // Advance the phase to now on the old state, then take the filter's and the band's new state
  task automatic rebase();
    real now, v, p;
    now = $realtime * 1e-12;
    phase = phase_at(now);
    phase_s = now;
    v = filter_vctrl(mode, vctrl, plate, current, now - updated_s);
    p = filter_plate(mode, vctrl, plate, current, now - updated_s);
    base_vctrl = v;
    base_plate = p;
    base_current = current;
    base_mode = mode;
    base_band = band;
    frequency = vco_frequency(base_band, base_vctrl);
    if (!$isunknown(power)) running = power && started;
    if (running && target < phase) target = 4.0 * $ceil(phase / 4.0);
    schedule();
  endtask

  task automatic schedule();
    real when;
    edge_generation++;
    if (!running) return;
    when = phase_s + tank_time(base_band, base_mode, base_vctrl, base_plate, base_current, target - phase);
    fork toggle((when - phase_s) * 1e12, edge_generation); join_none
  endtask

  task automatic toggle(input real delay_ps, input int generation);
    #(delay_ps);
    if (generation != edge_generation) return;
    tank8 = ~tank8;
    target += 4.0;
    rebase();
  endtask

  always @(stamp or band) rebase();

  // Hold the tank still for vco_start_s after power comes, while the tail filter charges
  always @(power) begin
    start_generation++;
    started = 0;
    if (power === 1'b1) fork hold_start(start_generation); join_none
    rebase();
  end

  task automatic hold_start(input int generation);
    #(vco_start_s * 1e12);
    if (generation != start_generation) return;
    started = 1;
    rebase();
  endtask

  // Set the phase, for benches that start from a known state
  task automatic set_phase(input real cycles);
    rebase();
    phase = cycles;
    target = 4.0 * $ceil(phase / 4.0 + 1e-9);
    schedule();
  endtask

endmodule
