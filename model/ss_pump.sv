// Sampling charge pump

`timescale 1ps / 1fs

module ss_pump
  import alsspll_model_pkg::*;
(
  input  logic    pulse,
  input  var real held,
  output var real current
);

  initial begin
    load();
    current = 0.0;
  end

  // A positive held value pulls vctrl down, which slows the tank
  always @(pulse or held) current = (pulse === 1'b1) ? pump_offset_a - pump_gm * held : 0.0;

endmodule
