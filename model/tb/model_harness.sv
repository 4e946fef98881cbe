// Model harness for the benches

`timescale 1ps / 1fs

module model_harness;

  import alsspll_model_pkg::*;
  `include "alsspll_states.svh"

  logic xo = 0, en = 0, rst_n = 1;
  wire  sclk, csn, mosi, miso;
  wire  out_running, locked, lor, cal_fail;

  alsspll_model dut (
    .xo(xo), .en(en), .rst_n(rst_n), .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso),
    .out_running(out_running), .locked(locked), .lor(lor), .cal_fail(cal_fail)
  );

  spi_host host (.sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso));

  wire [3:0] state = dut.u_control.u_sequencer.state;

  // Crystal
  real period_ps = 5000.0;
  real next_rise_ps = 0.0;
  real last_rise_ps = -1.0;
  bit  crystal_on = 0;
  int  crystal_generation = 0;

  // Schedule each edge as a thread stamped with the crystal's generation
  // Starting, stopping or moving the crystal bumps the generation, so a stale edge does nothing.
  // A fork that kills a thread waiting on an event (join_any, disable fork) leaves that thread
  // on the event's list in Icarus until the event fires, about 2.7 kB a killed wait, so the
  // crystal waits on delays alone.
  task automatic schedule_rise();
    fork rise(next_rise_ps - $realtime, crystal_generation); join_none
  endtask

  task automatic rise(input real delay_ps, input int generation);
    #(delay_ps);
    if (generation != crystal_generation || !crystal_on) return;
    xo = 1;
    last_rise_ps = $realtime;
    next_rise_ps += period_ps;
    fork fall(period_ps / 2.0, generation); join_none
  endtask

  task automatic fall(input real delay_ps, input int generation);
    #(delay_ps);
    if (generation != crystal_generation) return;
    xo = 0;
    schedule_rise();
  endtask

  // Start the crystal with its first rising edge at an absolute time
  task automatic crystal_start(input real first_rise_ps);
    next_rise_ps = first_rise_ps;
    crystal_on = 1;
    crystal_generation++;
    xo = 0;
    schedule_rise();
  endtask

  task automatic crystal_stop();
    crystal_on = 0;
    crystal_generation++;
    xo = 0;
  endtask

  // Move every later edge earlier by shift_ps, as a phase step of the crystal
  task automatic crystal_advance(input real shift_ps);
    if (xo === 1'b1) @(negedge xo);
    next_rise_ps -= shift_ps;
    crystal_generation++;
    if (crystal_on) schedule_rise();
  endtask

  // Target frequency of the tank, 32 times the crystal
  task automatic set_target(input real hz);
    period_ps = 32.0 / hz * 1e12;
  endtask

  // Power down, clear the logic and set the analog state of a cold start
  task automatic power_down();
    en = 0;
    rst_n = 0;
    crystal_stop();
    #(200000);
    dut.u_filter.set_state(0.0, 0.0);
    dut.u_vco.set_phase(0.0);
    dut.u_divider.q800 = dut.tank8;
    dut.u_divider.q400 = 0;
    dut.u_divider.q200 = 0;
    dut.u_divider.q100 = 0;
    dut.u_divider.credit = 0.0;
    dut.u_pfd.up = 0;
    dut.u_pfd.dn = 0;
    #(10000);
  endtask

  // Cold start: reference running at a phase, then reset released and en raised
  task automatic cold_start(input real phase_fraction);
    power_down();
    crystal_start($realtime + (1.0 + phase_fraction) * period_ps);
    #(20000);
    rst_n = 1;
    #(20000);
    en = 1;
  endtask

  // Wait for a state or a time limit; returns 1 when the state came
  task automatic wait_state(input logic [3:0] wanted, input real limit_ps, output bit reached);
    real deadline;
    deadline = $realtime + limit_ps;
    reached = 0;
    while (!reached && $realtime < deadline) begin
      if (state === wanted) reached = 1;
      else #(1000);
    end
  endtask

  // Wait for locked or a time limit; returns the time waited in us, or -1
  task automatic wait_locked(input real limit_ps, output real waited_us);
    real start;
    start = $realtime;
    waited_us = -1.0;
    while (waited_us < 0.0 && $realtime < start + limit_ps) begin
      if (locked === 1'b1) waited_us = ($realtime - start) / 1e6;
      else #(1000);
    end
  endtask

  // Wait for a rising edge of clk100 or a time limit; returns 1 when the edge came
  // A divider that passes none of the tank's cycles above its top stops clk100, so an unlimited
  // wait never ends. A wait
  // that times out stays on clk100's event list until its next edge, once a case at most.
  task automatic clk100_rise(input real limit_ps, output bit seen);
    seen = 0;
    fork
      begin
        @(posedge dut.clk100);
        seen = 1;
      end
      #(limit_ps);
    join_any
    disable fork;
  endtask

  // Set manual band mode before en rises
  task automatic manual_band(input int band);
    host.write(7'h01, 8'(band));
    host.write(7'h00, 8'h02);
  endtask

  function automatic string state_name(input logic [3:0] value);
    case (value)
      STATE_BIAS: return "BIAS";
      STATE_REFERENCE: return "REFERENCE";
      STATE_SEARCH: return "SEARCH";
      STATE_CHECK: return "CHECK";
      STATE_HELPER: return "HELPER";
      STATE_HANDOVER: return "HANDOVER";
      STATE_LOCKED: return "LOCKED";
      STATE_HOLD: return "HOLD";
      STATE_OFF: return "OFF";
      STATE_FAIL: return "FAIL";
      default: return $sformatf("%0d", value);
    endcase
  endfunction

endmodule
