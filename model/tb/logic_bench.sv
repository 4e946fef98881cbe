// Self-checking logic bench on the model

`timescale 1ps / 1fs

module logic_bench;

  import alsspll_model_pkg::*;
  `include "alsspll_states.svh"

  localparam real LOCK_LIMIT_PS = 10e6;
  localparam real WAIT_LIMIT_PS = 15e6;
  localparam real DROPOUT_PS = 1e6;
  localparam real LONG_DROPOUT_PS = 12e6;

  model_harness h ();

  int checks = 0;
  int failures = 0;
  int assertions_seen = 0;

  // Count one check, and name it when it fails
  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAILED %s: %s", name, detail);
    end else $display("passed %s", name);
  endtask

  // Every case also fails on a model assertion raised during it
  task automatic check_assertions(input string name);
    check(h.dut.assertion_failures == assertions_seen, {name, ", assertions"},
          $sformatf("%0d model assertions failed", h.dut.assertion_failures - assertions_seen));
    assertions_seen = h.dut.assertion_failures;
  endtask

  // Bands whose control window holds a target
  function automatic bit band_reaches(input int band, input real hz);
    return vco_frequency(band, window_low) <= hz && hz <= vco_frequency(band, window_high);
  endfunction

  // Wait for lock and check it comes within 10 us
  task automatic check_lock(input string name, input real start_ps, input real hz);
    real waited_us;
    string detail;
    h.wait_locked(WAIT_LIMIT_PS - ($realtime - start_ps), waited_us);
    if (waited_us >= 0.0) waited_us = ($realtime - start_ps) / 1e6;
    if (waited_us < 0.0)
      detail = $sformatf("no lock within %0.1f us, state %s, band %0d, cal_fail %b", WAIT_LIMIT_PS / 1e6,
                         h.state_name(h.state), h.dut.band, h.cal_fail);
    else detail = $sformatf("locked after %0.3f us", waited_us);
    check(waited_us >= 0.0 && waited_us <= LOCK_LIMIT_PS / 1e6, {name, ", lock within 10 us"}, detail);
    if (waited_us >= 0.0)
      check(band_reaches(h.dut.band, hz), {name, ", band reaches the target"},
            $sformatf("band %0d runs %0.4f to %0.4f GHz against %0.4f GHz", h.dut.band,
                      vco_frequency(h.dut.band, window_low) / 1e9, vco_frequency(h.dut.band, window_high) / 1e9,
                      hz / 1e9));
  endtask

  // Cold start toward a target and check lock
  task automatic cold_lock(input string name, input real hz, input real phase_fraction);
    real start;
    h.set_target(hz);
    h.cold_start(phase_fraction);
    start = $realtime;
    check_lock(name, start, hz);
    check(h.cal_fail === 1'b0, {name, ", no cal_fail"}, "cal_fail set");
    check_assertions(name);
  endtask

  // Scale every band's frequency, for a target placed between two bands
  task automatic scale_bands(input real factor);
    for (int band = 0; band < 16; band++)
      for (int i = 0; i + 1 < vco_points; i++) begin
        vco_table_offset[band][i] *= factor;
        vco_table_slope[band][i] *= factor;
      end
  endtask

  // Wait for cal_fail and check that nothing locked on the way
  task automatic check_fail(input string name, input real start_ps);
    bit locked_seen, out_seen;
    locked_seen = 0;
    out_seen = 0;
    while (h.cal_fail !== 1'b1 && $realtime < start_ps + WAIT_LIMIT_PS) begin
      if (h.locked === 1'b1) locked_seen = 1;
      if (h.dut.out_en === 1'b1) out_seen = 1;
      #(1000);
    end
    check(h.cal_fail === 1'b1 && $realtime <= start_ps + LOCK_LIMIT_PS, {name, ", cal_fail within 10 us"},
          $sformatf("cal_fail %b after %0.2f us, state %s, band %0d", h.cal_fail, ($realtime - start_ps) / 1e6,
                    h.state_name(h.state), h.dut.band));
    check(!locked_seen && !out_seen, {name, ", never locked"}, "locked or out_en rose");
    #(2e6);
    check(h.cal_fail === 1'b1 && h.state === STATE_FAIL && h.dut.helper_en === 1'b0, {name, ", stays in FAIL"},
          $sformatf("state %s, helper_en %b", h.state_name(h.state), h.dut.helper_en));
  endtask

  // Dropout in one state: stop the crystal on entry, bring it back on its grid at a phase
  task automatic dropout(input logic [3:0] wanted, input real dropout_ps, input int k);
    string name;
    bit reached;
    real back;
    name = $sformatf("dropout in %s for %0.1f us, back at phase %0d/8", h.state_name(wanted), dropout_ps / 1e6, k);
    h.set_target(6.4e9);
    h.cold_start(0.0);
    h.wait_state(wanted, WAIT_LIMIT_PS, reached);
    check(reached, {name, ", state reached"}, $sformatf("state %s", h.state_name(h.state)));
    if (!reached) return;
    #(20000);
    h.crystal_stop();
    #(dropout_ps);
    if (wanted != STATE_BIAS && wanted != STATE_REFERENCE)
      check(h.lor === 1'b1 && h.locked === 1'b0, {name, ", lor during the dropout"},
            $sformatf("lor %b locked %b state %s", h.lor, h.locked, h.state_name(h.state)));
    back = h.last_rise_ps + h.period_ps * ($ceil(($realtime - h.last_rise_ps) / h.period_ps) + 1.0 + k / 8.0);
    h.crystal_start(back);
    #(back - $realtime);
    check_lock(name, back, 6.4e9);
    check_assertions(name);
  endtask

  initial begin
    real start, first_oow, hz, factor, fall_out_en, rise_gate_reset, fall_keep_on;
    bit reached, oow_in_trial, trial_ended;
    logic [7:0] value, id_first;
    logic [3:0] states[7];
    string name;

    #1;

    // Cold start at the lowest, middle and highest lock band
    cold_lock("cold start, band 15", vco_frequency(15, vmid), 0.0);
    cold_lock("cold start, 6.4 GHz", 6.4e9, 0.5);
    cold_lock("cold start, band 0", vco_frequency(0, vmid), 0.25);

    // 6.4 GHz midway between the centres of bands 7 and 8
    factor = 6.4e9 / (0.5 * (vco_frequency(7, vmid) + vco_frequency(8, vmid)));
    scale_bands(factor);
    cold_lock("6.4 GHz between bands 7 and 8", 6.4e9, 0.0);
    check(h.dut.band == 7 || h.dut.band == 8, "6.4 GHz between bands 7 and 8, band", $sformatf("band %0d", h.dut.band));
    scale_bands(1.0 / factor);

    // A target below every band ends in cal_fail
    hz = 0.97 * vco_frequency(15, window_low);
    h.set_target(hz);
    h.cold_start(0.0);
    check_fail($sformatf("target %0.3f GHz below band 15", hz / 1e9), $realtime);
    check_assertions("target below band 15");

    // A target above band 0: the trials run vctrl to the top rail and out_of_window ends them
    hz = 1.03 * vco_frequency(0, window_high);
    h.set_target(hz);
    h.cold_start(0.0);
    start = $realtime;
    first_oow = -1.0;
    oow_in_trial = 0;
    trial_ended = 0;
    while (h.cal_fail !== 1'b1 && $realtime < start + WAIT_LIMIT_PS) begin
      if (!oow_in_trial && h.dut.out_of_window === 1'b1 && h.dut.helper_en === 1'b1 &&
          (h.state === STATE_SEARCH || h.state === STATE_CHECK)) begin
        oow_in_trial = 1;
        first_oow = $realtime;
      end
      if (oow_in_trial && !trial_ended && h.dut.helper_en === 1'b0) trial_ended = 1;
      #(1000);
    end
    name = $sformatf("target %0.3f GHz above band 0", hz / 1e9);
    check(oow_in_trial, {name, ", out_of_window in a trial"}, "out_of_window never rose with the helper on");
    check(trial_ended, {name, ", trial ended"}, "helper stayed on after out_of_window");
    check(h.dut.dropped == 0, {name, ", divider kept running"},
          $sformatf("the divider dropped %0d edges above %0.3f GHz", h.dut.dropped, divider_max_hz / 1e9));
    check_fail(name, start);
    check_assertions(name);

    // The reference arrives after the longest timeout
    h.set_target(6.4e9);
    h.power_down();
    #(20000);
    h.rst_n = 1;
    #(20000);
    h.en = 1;
    #(LONG_DROPOUT_PS);
    check(h.state === STATE_REFERENCE && h.lor === 1'b1 && h.cal_fail === 1'b0,
          "late reference, waiting in REFERENCE", $sformatf("state %s lor %b cal_fail %b", h.state_name(h.state), h.lor,
                                                           h.cal_fail));
    h.crystal_start($realtime + h.period_ps);
    start = $realtime + h.period_ps;
    check_lock("late reference", start, 6.4e9);
    check_assertions("late reference");

    // A dropout in every state, back at 8 phases and after the longest timeout
    states = '{STATE_BIAS, STATE_REFERENCE, STATE_SEARCH, STATE_CHECK, STATE_HELPER, STATE_HANDOVER, STATE_LOCKED};
    foreach (states[i]) begin
      for (int k = 0; k < 8; k++) dropout(states[i], DROPOUT_PS, k);
      dropout(states[i], LONG_DROPOUT_PS, 0);
    end

    // A lost lock: the reference jumps by half a period
    cold_lock("lost lock, first lock", 6.4e9, 0.0);
    #(1e6);
    h.crystal_advance(h.period_ps / 2.0);
    start = $realtime;
    while (h.locked === 1'b1 && $realtime < start + 2e6) #(1000);
    check(h.locked === 1'b0, "lost lock, locked falls", "locked stayed high for 2 us after the jump");
    check_lock("lost lock, relock", start, 6.4e9);
    check_assertions("lost lock");

    // Falling en: out_en low, then gate_reset, then keep_on low
    #(1e6);
    fall_out_en = -1.0;
    rise_gate_reset = -1.0;
    fall_keep_on = -1.0;
    h.en = 0;
    start = $realtime;
    while ($realtime < start + 2e6) begin
      if (fall_out_en < 0.0 && h.dut.out_en === 1'b0) fall_out_en = $realtime;
      if (rise_gate_reset < 0.0 && h.dut.gate_reset === 1'b1) rise_gate_reset = $realtime;
      if (fall_keep_on < 0.0 && h.dut.keep_on === 1'b0) fall_keep_on = $realtime;
      #(100);
    end
    check(fall_out_en >= 0.0 && rise_gate_reset >= 0.0 && fall_keep_on >= 0.0, "falling en, all three move",
          $sformatf("out_en %b gate_reset %b keep_on %b", h.dut.out_en, h.dut.gate_reset, h.dut.keep_on));
    check(fall_out_en >= 0.0 && rise_gate_reset >= fall_out_en + 1000.0 && fall_keep_on > rise_gate_reset,
          "falling en, order", $sformatf("out_en low at %0.3f us, gate_reset at %0.3f us, keep_on low at %0.3f us",
                                         fall_out_en / 1e6, rise_gate_reset / 1e6, fall_keep_on / 1e6));
    check(h.dut.power === 1'b0 && h.out_running === 1'b0, "falling en, powered down",
          $sformatf("power %b out_running %b", h.dut.power, h.out_running));

    // Rising en: the gate is held reset until the sequence starts again, then lock
    h.en = 1;
    start = $realtime;
    #(100000);
    check(h.dut.out_en === 1'b0, "rising en, out_en low", "out_en high");
    check_lock("rising en", start, 6.4e9);
    #(100000);
    check(h.dut.gate_reset === 1'b0 && h.out_running === 1'b1, "rising en, output running",
          $sformatf("gate_reset %b out_running %b", h.dut.gate_reset, h.out_running));
    check_assertions("en edges");

    // Registers: write and read back each one
    h.host.read(7'h05, id_first);
    h.host.write(7'h05, ~id_first);
    h.host.read(7'h05, value);
    check(id_first !== 8'h00 && id_first !== 8'hff && value === id_first, "ID constant",
          $sformatf("read %02x, then %02x after a write", id_first, value));
    h.host.write(7'h01, 8'h0b);
    h.host.read(7'h01, value);
    check(value === 8'h0b, "BAND_SET read back", $sformatf("wrote 0b, read %02x", value));
    h.host.write(7'h01, 8'hf3);
    h.host.read(7'h01, value);
    check(value === 8'h03, "BAND_SET holds 4 bits", $sformatf("wrote f3, read %02x", value));
    h.host.write(7'h04, 8'h25);
    h.host.read(7'h04, value);
    check(value === 8'h25, "LOCK_COUNT read back", $sformatf("wrote 25, read %02x", value));
    h.host.write(7'h04, 8'd64);
    h.host.read(7'h02, value);
    check(value === {h.locked, h.lor, h.cal_fail, 1'b0, h.state}, "STATUS read",
          $sformatf("read %02x, outputs give %02x", value, {h.locked, h.lor, h.cal_fail, 1'b0, h.state}));
    h.host.read(7'h03, value);
    check(value === {4'd0, h.dut.band}, "BAND read", $sformatf("read %02x, band %0d", value, h.dut.band));
    h.host.write(7'h00, 8'h0e);
    h.host.read(7'h00, value);
    check(value === 8'h0e, "CONTROL read back", $sformatf("wrote 0e, read %02x", value));
    h.host.write(7'h00, 8'h00);
    h.host.read(7'h00, value);
    check(value === 8'h00, "CONTROL cleared", $sformatf("wrote 00, read %02x", value));
    check_assertions("registers");

    // Manual band and restart: HELPER on BAND_SET, no search
    h.host.write(7'h01, 8'd7);
    h.host.write(7'h00, 8'h03);
    start = $realtime;
    h.wait_state(STATE_BIAS, 1e6, reached);
    check(reached, "manual band, restart seen", $sformatf("state %s", h.state_name(h.state)));
    reached = 0;
    while (h.locked !== 1'b1 && $realtime < start + WAIT_LIMIT_PS) begin
      if (h.state === STATE_SEARCH) reached = 1;
      #(1000);
    end
    check(!reached, "manual band, no search", "SEARCH entered in manual mode");
    check(h.locked === 1'b1 && $realtime - start <= LOCK_LIMIT_PS && h.dut.band == 7, "manual band, locked on band 7",
          $sformatf("locked %b after %0.2f us on band %0d", h.locked, ($realtime - start) / 1e6, h.dut.band));
    h.host.read(7'h00, value);
    check(value === 8'h02, "manual band, restart self-clearing", $sformatf("CONTROL reads %02x", value));
    check_assertions("manual band");

    // helper_only holds HELPER
    h.host.write(7'h00, 8'h05);
    h.wait_state(STATE_HELPER, WAIT_LIMIT_PS, reached);
    #(3e6);
    check(reached && h.state === STATE_HELPER && h.dut.ss_en === 1'b0, "helper_only holds HELPER",
          $sformatf("state %s", h.state_name(h.state)));
    check_assertions("helper_only");

    // output_force opens the output before lock
    start = $realtime;
    h.host.write(7'h00, 8'h09);
    h.wait_state(STATE_SEARCH, WAIT_LIMIT_PS, reached);
    #(100000);
    check(h.dut.out_en === 1'b1 && h.locked === 1'b0, "output_force, output before lock",
          $sformatf("out_en %b locked %b", h.dut.out_en, h.locked));
    check_lock("output_force", start, 6.4e9);
    h.host.write(7'h00, 8'h00);
    check_assertions("output_force");

    // Restart from lock in automatic mode
    h.host.write(7'h00, 8'h01);
    start = $realtime;
    h.wait_state(STATE_SEARCH, 2e6, reached);
    check(reached, "restart, search again", $sformatf("state %s", h.state_name(h.state)));
    check_lock("restart", start, 6.4e9);
    check_assertions("restart");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
