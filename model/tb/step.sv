// Reference phase step bench

`timescale 1ps / 1fs

module step;

  localparam real LIMIT_PS = 30e6;
  localparam real SETTLE_PS = 3e6;
  localparam real STEP_PS = 10.0;
  localparam real RECORD_PS = 0.5e6;

  model_harness h ();

  int  out_file;
  int  cycles = 0;
  real step_at_ps;
  real edge_index;
  bit  recording = 0;

  // Delay from each reference edge to the tank edge 32 cycles after the previous one
  // The tank edge is at most a fraction of a cycle away, so it is solved on the oscillator's
  // base just after the reference edge, before the pump pulse moves the filter.
  always @(posedge h.dut.ref_clk) if (recording) begin
    real edge_ps, delay_ps;
    edge_ps = $realtime;
    #0.002;
    if (edge_index < 0.0) edge_index = $ceil(h.dut.u_vco.phase_at(edge_ps * 1e-12));
    else edge_index += 32.0;
    delay_ps = h.dut.u_vco.time_of_phase(edge_index) * 1e12 - edge_ps;
    $fdisplay(out_file, "%0.6e %0.6e", (edge_ps - step_at_ps) * 1e-12, delay_ps * 1e-12);
    cycles++;
  end

  initial begin
    string path;
    real waited_us;
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no output file: give +out=FILE");
    out_file = $fopen(path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", path);
    $fdisplay(out_file, "# time_after_step_s reference_to_output_s");

    // Lock on band 7 in manual mode, so that the step starts from one known band
    h.set_target(6.4e9);
    h.power_down();
    h.crystal_start($realtime + h.period_ps);
    #(20000);
    h.rst_n = 1;
    h.manual_band(7);
    h.en = 1;
    h.wait_locked(LIMIT_PS, waited_us);
    if (waited_us < 0.0) $fatal(1, "no lock within %0.1f us", LIMIT_PS / 1e6);
    $display("locked after %0.3f us", waited_us);
    #(SETTLE_PS);

    // Step the crystal and record from the first moved edge
    @(posedge h.dut.ref_clk);
    h.crystal_advance(STEP_PS);
    step_at_ps = h.next_rise_ps + alsspll_model_pkg::ref_delay_s * 1e12;
    edge_index = -1.0;
    recording = 1;
    #(RECORD_PS + h.period_ps);
    recording = 0;
    $fclose(out_file);

    $display("step_cycles = %0d", cycles);
    $display("assertion_failures = %0d", h.dut.assertion_failures);
    $finish;
  end

endmodule
