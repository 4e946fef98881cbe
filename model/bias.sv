// Bias and power

`timescale 1ps / 1fs

module bias (
  input  logic en,
  input  logic keep_on,
  input  logic gate_open,
  output logic power
);

  assign power = (en === 1'b1) || (keep_on === 1'b1) || (gate_open === 1'b1);

endmodule
