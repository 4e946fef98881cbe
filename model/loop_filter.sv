// Loop filter

`timescale 1ps / 1fs

module loop_filter
  import alsspll_model_pkg::*;
(
  input  var real ss_current,
  input  var real helper_current,
  input  logic    preset,
  output var real vctrl,
  output var real plate,
  output var real current,
  output var real updated_s,
  output int      mode,
  output int      stamp
);

  int rail_generation = 0;

  initial begin
    load();
    vctrl = 0.0;
    plate = 0.0;
    current = 0.0;
    updated_s = 0.0;
    mode = FILTER_NORMAL;
    stamp = 0;
  end

  // First time the control node meets a rail under constant current, or -1
  // vctrl is a line plus one exponential, so it has at most one turning point; each side of it
  // is searched by bisection. Nested loops hold no return, which crashes Icarus 13.
  function automatic real rail_time();
    real total, tau, slope, decaying, ratio, turn, low, high, middle, level, v_low, v_high, found;
    total = filter_c1 + filter_c2;
    tau = filter_r * filter_c1 * filter_c2 / total;
    slope = current / total;
    decaying = filter_c1 / total * ((vctrl - plate) - current * filter_r * filter_c1 / total);
    turn = -1.0;
    if (decaying != 0.0) begin
      ratio = slope * tau / decaying;
      if (ratio > 0.0 && ratio < 1.0) turn = -tau * $ln(ratio);
    end
    found = -1.0;
    for (int index = 0; index < 4; index++) begin
      low = (index < 2) ? 0.0 : turn;
      high = (index < 2 && turn > 0.0) ? turn : 1e-3;
      level = (index % 2) ? 0.0 : vdd;
      if (found < 0.0 && low >= 0.0 && high > low) begin
        v_low = vctrl_at(low) - level;
        v_high = vctrl_at(high) - level;
        if ((level > 0.0 && v_low <= 0.0 && v_high > 0.0) || (level == 0.0 && v_low >= 0.0 && v_high < 0.0)) begin
          for (int i = 0; i < 80; i++) begin
            middle = 0.5 * (low + high);
            if ((vctrl_at(middle) - level > 0.0) == (v_high > 0.0)) high = middle;
            else low = middle;
          end
          found = high;
        end
      end
    end
    return found;
  endfunction

  function automatic real vctrl_at(input real dt);
    return filter_vctrl(mode, vctrl, plate, current, dt);
  endfunction

  // Advance to now, take the new current and mode
  task automatic update();
    real now, v, p;
    now = $realtime * 1e-12;
    v = filter_vctrl(mode, vctrl, plate, current, now - updated_s);
    p = filter_plate(mode, vctrl, plate, current, now - updated_s);
    vctrl = v;
    plate = p;
    updated_s = now;
    current = ss_current + helper_current;
    if (preset) mode = FILTER_PRESET;
    else if (mode == FILTER_PINNED_HIGH && current >= (vdd - plate) / filter_r) mode = FILTER_PINNED_HIGH;
    else if (mode == FILTER_PINNED_LOW && current <= -plate / filter_r) mode = FILTER_PINNED_LOW;
    else mode = FILTER_NORMAL;
    rail_generation++;
    if (mode == FILTER_NORMAL) schedule_rail();
    stamp <= stamp + 1;
  endtask

  // Pin vctrl at the rail the pump drives it into
  // The pumps run out of headroom there, so the charge beyond the rail is never delivered.
  task automatic schedule_rail();
    real when;
    when = rail_time();
    if (when >= 0.0) fork pin(when * 1e12, rail_generation); join_none
  endtask

  task automatic pin(input real delay_ps, input int generation);
    real now, v, p;
    #(delay_ps);
    if (generation != rail_generation) return;
    now = $realtime * 1e-12;
    v = filter_vctrl(mode, vctrl, plate, current, now - updated_s);
    p = filter_plate(mode, vctrl, plate, current, now - updated_s);
    mode = (v > 0.5 * vdd) ? FILTER_PINNED_HIGH : FILTER_PINNED_LOW;
    vctrl = (mode == FILTER_PINNED_HIGH) ? vdd : 0.0;
    plate = p;
    updated_s = now;
    rail_generation++;
    stamp <= stamp + 1;
  endtask

  always @(ss_current or helper_current or preset) update();

  // Set both nodes, for benches that start from a known state
  task automatic set_state(input real v_ctrl, input real v_plate);
    vctrl = v_ctrl;
    plate = v_plate;
    updated_s = $realtime * 1e-12;
    mode = preset ? FILTER_PRESET : FILTER_NORMAL;
    rail_generation++;
    if (mode == FILTER_NORMAL) schedule_rail();
    stamp <= stamp + 1;
  endtask

endmodule
