// Pump enable pulser

`timescale 1ps / 1fs

module pulser
  import alsspll_model_pkg::*;
(
  input  logic ref_clk,
  input  logic ss_en,
  output logic pulse
);

  initial begin
    load();
    pulse = 0;
  end

  always @(posedge ref_clk)
    if (ss_en === 1'b1) fork
      begin
        #(pulse_delay_s * 1e12) pulse = 1;
        #(pulse_width_s * 1e12) pulse = 0;
      end
    join_none

endmodule
