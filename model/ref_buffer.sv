// Reference buffer

`timescale 1ps / 1fs

module ref_buffer
  import alsspll_model_pkg::*;
(
  input  logic xo,
  output logic ref_clk
);

  initial begin
    load();
    ref_clk = 0;
  end

  always @(xo) ref_clk <= #(ref_delay_s * 1e12) (xo === 1'b1);

endmodule
