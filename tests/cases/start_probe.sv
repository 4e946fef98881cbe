// Oscillator start probe

`timescale 1ps / 1fs

module start_probe;

  model_harness h ();

  real toggle_ps = -1.0;

  always @(h.dut.tank8) if (toggle_ps < 0.0) toggle_ps = $realtime;

  initial begin
    real power_ps;

    // Power up with the logic held in reset, and time the first tank8 edge
    h.power_down();
    toggle_ps = -1.0;
    h.en = 1;
    power_ps = $realtime;
    #(2e6);
    $display("first_start_ps = %0.3f", toggle_ps - power_ps);

    // Power off, then a short on pulse before the start ends, then on again
    h.en = 0;
    #(100000);
    toggle_ps = -1.0;
    h.en = 1;
    #(alsspll_model_pkg::vco_start_s * 0.5e12);
    h.en = 0;
    #(100000);
    $display("short_pulse_toggled = %0d", toggle_ps >= 0.0);
    h.en = 1;
    power_ps = $realtime;
    #(2e6);
    $display("second_start_ps = %0.3f", toggle_ps - power_ps);
    $finish;
  end

endmodule
