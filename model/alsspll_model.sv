// alsspll real-number model

`timescale 1ps / 1fs

module alsspll_model
  import alsspll_model_pkg::*;
(
  input  logic xo,
  input  logic en,
  input  logic rst_n,
  input  logic sclk,
  input  logic csn,
  input  logic mosi,
  output logic miso,
  output logic out_running,
  output logic locked,
  output logic lor,
  output logic cal_fail
);

  `include "alsspll_states.svh"

  logic       ref_clk, fb, div800, div400, clk100, tank8;
  logic       ref_slow, ref_missing, in_window, above_mid, out_of_window;
  logic [3:0] band;
  logic       ss_en, helper_en, monitor_en, preset, out_en, gate_reset, keep_on;
  logic       power, gate_open, pulse, up, dn;
  real        held, held_phase, ss_current, helper_current;
  real        vctrl, plate, filter_current, filter_updated_s;
  int         filter_mode, filter_stamp;
  real        phase, phase_s, frequency;
  real        base_vctrl, base_plate, base_current;
  int         base_mode, base_band;
  int         dropped;

  // Analog blocks
  bias u_bias (.en(en), .keep_on(keep_on), .gate_open(gate_open), .power(power));

  ref_buffer u_ref_buffer (.xo(xo), .ref_clk(ref_clk));

  sampler u_sampler (
    .ref_clk(ref_clk), .running(u_vco.running), .phase(phase), .phase_s(phase_s),
    .base_vctrl(base_vctrl), .base_plate(base_plate), .base_current(base_current),
    .base_mode(base_mode), .base_band(base_band), .held(held), .held_phase(held_phase)
  );

  pulser u_pulser (.ref_clk(ref_clk), .ss_en(ss_en), .pulse(pulse));

  ss_pump u_ss_pump (.pulse(pulse), .held(held), .current(ss_current));

  pfd u_pfd (.ref_clk(ref_clk), .fb(fb), .up(up), .dn(dn));

  helper_pump u_helper_pump (.up(up), .dn(dn), .helper_en(helper_en), .fb(fb), .current(helper_current));

  loop_filter u_filter (
    .ss_current(ss_current), .helper_current(helper_current), .preset(preset),
    .vctrl(vctrl), .plate(plate), .current(filter_current), .updated_s(filter_updated_s),
    .mode(filter_mode), .stamp(filter_stamp)
  );

  vco u_vco (
    .power(power), .band(band), .vctrl(vctrl), .plate(plate), .current(filter_current),
    .updated_s(filter_updated_s), .mode(filter_mode), .stamp(filter_stamp), .tank8(tank8),
    .phase(phase), .phase_s(phase_s), .frequency(frequency), .base_vctrl(base_vctrl),
    .base_plate(base_plate), .base_current(base_current), .base_mode(base_mode), .base_band(base_band)
  );

  divider u_divider (
    .tank8(tank8), .frequency(frequency), .div800(div800), .div400(div400), .fb(fb),
    .clk100(clk100), .dropped(dropped)
  );

  tune_monitor u_tune_monitor (
    .monitor_en(monitor_en), .div400(div400), .vctrl(vctrl), .plate(plate), .current(filter_current),
    .updated_s(filter_updated_s), .mode(filter_mode), .stamp(filter_stamp), .above_mid(above_mid),
    .out_of_window(out_of_window)
  );

  phase_monitor u_phase_monitor (
    .ref_clk(ref_clk), .fb(fb), .div400(div400), .ref_slow(ref_slow), .ref_missing(ref_missing),
    .in_window(in_window)
  );

  clock_gate u_clock_gate (
    .tank8(tank8), .power(power), .out_en(out_en), .gate_reset(gate_reset), .gate_open(gate_open),
    .out_running(out_running)
  );

  // Logic
  alsspll_control u_control (
    .clk100(clk100), .rst_n(rst_n), .en(en), .ref_slow(ref_slow), .ref_missing(ref_missing),
    .in_window(in_window), .above_mid(above_mid), .out_of_window(out_of_window), .sclk(sclk),
    .csn(csn), .mosi(mosi), .miso(miso), .band(band), .ss_en(ss_en), .helper_en(helper_en),
    .monitor_en(monitor_en), .preset(preset), .out_en(out_en), .gate_reset(gate_reset),
    .keep_on(keep_on), .locked(locked), .lor(lor), .cal_fail(cal_fail)
  );

  // Follow register writes on the SPI bus
  // The assertions need manual_band and output_force as the host wrote them.
  logic [15:0] frame;
  int          frame_bits = 0;
  logic        manual_band_written = 0, output_force_written = 0;

  always @(negedge csn) frame_bits = 0;

  // Decode on the 16th rising edge of sclk, where the register block writes
  always @(posedge sclk)
    if (csn === 1'b0) begin
      frame = {frame[14:0], mosi};
      frame_bits++;
      if (frame_bits == 16 && frame[15] == 1'b0 && frame[14:8] == 7'h00) begin
        manual_band_written = frame[1];
        output_force_written = frame[3];
      end
    end

  always @(negedge rst_n) begin
    manual_band_written = 0;
    output_force_written = 0;
  end

  // Assertions
  int assertion_failures = 0;

  task automatic fail(input string message);
    assertion_failures++;
    $display("model assertion failed at %0.3f ns: %s", $realtime / 1e3, message);
  endtask

  // Sample 1 ps after a change, so that outputs updated on the same clock edge agree
  always @(ss_en or helper_en)
    #1 if (ss_en === 1'b1 && helper_en === 1'b1) fail("ss_en and helper_en both on");

  always @(filter_stamp)
    if (vctrl < -1e-6 || vctrl > vdd + 1e-6 || plate < -1e-6 || plate > vdd + 1e-6)
      fail($sformatf("vctrl %0.4f V or plate %0.4f V outside the rails", vctrl, plate));

  always @(band)
    #1 if (rst_n === 1'b1 && u_control.u_sequencer.state != STATE_SEARCH
           && u_control.u_sequencer.state != STATE_CHECK && u_control.u_sequencer.state != STATE_BIAS
           && !manual_band_written)
      fail($sformatf("band changed to %0d in state %0d", band, u_control.u_sequencer.state));

  always @(posedge out_en)
    #1 if (locked !== 1'b1 && !output_force_written) fail("out_en high before locked");

endmodule
