// Loss-of-reference bench

`timescale 1ps / 1fs

module lor;

  import alsspll_model_pkg::*;
  `include "alsspll_states.svh"

  localparam real LIMIT_PS = 30e6;

  model_harness h ();

  real worst_cycles = 0.0;
  int  misses = 0;
  real band_target[2];
  int  band_code[2];

  // Stop the crystal at a phase of clk100 and count reference periods from its last edge to lor
  task automatic stop_and_count(input string name, input int k);
    real last_edge, cycles, clk_period, t_clk;
    bit seen, first, second;
    h.clk100_rise(LIMIT_PS, first);
    t_clk = $realtime;
    if (first) h.clk100_rise(LIMIT_PS, second);
    if (!first || !second) begin
      $display("%s, clk100 phase %0d/8: clk100 stopped, no lor", name, k);
      misses++;
      if (LIMIT_PS / h.period_ps > worst_cycles) worst_cycles = LIMIT_PS / h.period_ps;
      return;
    end
    clk_period = $realtime - t_clk;
    #(clk_period * k / 8.0);
    h.crystal_stop();
    last_edge = h.last_rise_ps;
    seen = 0;
    while (!seen && $realtime < last_edge + LIMIT_PS) begin
      if (h.lor === 1'b1) seen = 1;
      else #(100);
    end
    if (!seen) begin
      $display("%s, clk100 phase %0d/8: no lor within %0.1f us", name, k, LIMIT_PS / 1e6);
      misses++;
      cycles = LIMIT_PS / h.period_ps;
    end else begin
      cycles = ($realtime - last_edge) / h.period_ps;
      $display("%s, clk100 phase %0d/8: lor after %0.2f reference cycles", name, k, cycles);
    end
    if (cycles > worst_cycles) worst_cycles = cycles;
  endtask

  // Bring the crystal back on its old grid
  task automatic resume();
    h.crystal_start(h.last_rise_ps + h.period_ps * ($ceil(($realtime - h.last_rise_ps) / h.period_ps) + 1.0));
  endtask

  initial begin
    bit reached;
    real waited_us;

    // Targets at the centre of bands 0 and 15
    #1;
    band_code[0] = 0;
    band_code[1] = 15;
    for (int i = 0; i < 2; i++) band_target[i] = vco_frequency(band_code[i], vmid);

    for (int i = 0; i < 2; i++) begin
      // Above its top the divider passes its fitted share of the tank's cycles. A share
      // of zero stops clk100, so the band's 24 cases cannot run, and each counts as a
      // reference loss never flagged.
      if (band_target[i] > divider_max_hz)
        $display("band %0d at %0.3f GHz lies above the divider's top of %0.3f GHz, which passes %0.3f of its cycles",
                 band_code[i], band_target[i] / 1e9, divider_max_hz / 1e9, divider_pass_share);
      if (band_target[i] > divider_max_hz && divider_pass_share == 0.0) begin
        $display("band %0d: clk100 stops, its 24 cases cannot run", band_code[i]);
        misses += 24;
        if (LIMIT_PS * band_target[i] / 32e12 > worst_cycles) worst_cycles = LIMIT_PS * band_target[i] / 32e12;
        continue;
      end
      h.set_target(band_target[i]);

      // LOCKED and HELPER, reached on the band through manual mode
      h.power_down();
      h.crystal_start($realtime + h.period_ps);
      rst_release_manual(band_code[i]);
      for (int k = 0; k < 8; k++) begin
        h.wait_state(STATE_LOCKED, LIMIT_PS, reached);
        if (reached) h.wait_locked(LIMIT_PS, waited_us);
        if (!reached || h.locked !== 1'b1) begin
          $display("band %0d, LOCKED, clk100 phase %0d/8: LOCKED with locked not reached", band_code[i], k);
          misses++;
          worst_cycles = (LIMIT_PS / h.period_ps > worst_cycles) ? LIMIT_PS / h.period_ps : worst_cycles;
        end else stop_and_count($sformatf("band %0d, LOCKED", band_code[i]), k);
        resume();
        h.wait_state(STATE_HELPER, LIMIT_PS, reached);
        #(200000);
        if (!reached) begin
          $display("band %0d, HELPER, clk100 phase %0d/8: HELPER not reached", band_code[i], k);
          misses++;
        end else stop_and_count($sformatf("band %0d, HELPER", band_code[i]), k);
        resume();
      end

      // SEARCH, from a cold start in automatic mode
      for (int k = 0; k < 8; k++) begin
        h.cold_start(0.0);
        h.wait_state(STATE_SEARCH, LIMIT_PS, reached);
        #(100000);
        if (!reached || h.state !== STATE_SEARCH) begin
          $display("band %0d, SEARCH, clk100 phase %0d/8: SEARCH not reached", band_code[i], k);
          misses++;
        end else stop_and_count($sformatf("band %0d, SEARCH", band_code[i]), k);
      end
    end

    $display("cases without lor = %0d", misses);
    $display("assertion_failures = %0d", h.dut.assertion_failures);
    $display("lor_cycles = %0.2f", worst_cycles);
    $finish;
  end

  task automatic rst_release_manual(input int band);
    #(20000);
    h.rst_n = 1;
    h.manual_band(band);
    h.en = 1;
  endtask

endmodule
