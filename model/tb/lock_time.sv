// Lock time bench

`timescale 1ps / 1fs

module lock_time;

  localparam real LIMIT_PS = 30e6;
  localparam real DROPOUT_PS = 1e6;

  model_harness h ();

  real worst_us = 0.0;
  real waited_us, first_rise;
  int  misses = 0;

  task automatic record(input string name, input real value_us);
    if (value_us < 0.0) begin
      $display("%s: no lock within %0.1f us, state %s, band %0d, cal_fail %b", name, LIMIT_PS / 1e6,
               h.state_name(h.state), h.dut.band, h.cal_fail);
      misses++;
      value_us = LIMIT_PS / 1e6;
    end else $display("%s: locked after %0.3f us", name, value_us);
    if (value_us > worst_us) worst_us = value_us;
  endtask

  initial begin
    h.set_target(6.4e9);

    // Cold start at 8 reference phases
    for (int k = 0; k < 8; k++) begin
      h.cold_start(k / 8.0);
      h.wait_locked(LIMIT_PS, waited_us);
      record($sformatf("cold start, reference phase %0d/8", k), waited_us);
    end

    // Relock after a dropout in LOCKED, the reference back at 8 phases
    for (int k = 0; k < 8; k++) begin
      if (h.locked !== 1'b1) begin
        h.cold_start(0.0);
        h.wait_locked(LIMIT_PS, waited_us);
      end
      if (h.locked !== 1'b1) record($sformatf("relock, reference phase %0d/8 (never locked before)", k), -1.0);
      else begin
        #(1e6);
        h.crystal_stop();
        #(DROPOUT_PS);
        first_rise = h.last_rise_ps + h.period_ps * ($ceil(($realtime - h.last_rise_ps) / h.period_ps) + 1.0 + k / 8.0);
        h.crystal_start(first_rise);
        #(first_rise - $realtime);
        h.wait_locked(LIMIT_PS, waited_us);
        record($sformatf("relock after a dropout in LOCKED, reference phase %0d/8", k), waited_us);
      end
    end

    $display("cases without lock = %0d", misses);
    $display("assertion_failures = %0d", h.dut.assertion_failures);
    $display("lock_time_us = %0.3f", worst_us);
    $finish;
  end

endmodule
