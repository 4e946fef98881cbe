// Helper charge pump

`timescale 1ps / 1fs

module helper_pump
  import alsspll_model_pkg::*;
(
  input  logic    up,
  input  logic    dn,
  input  logic    helper_en,
  output var real current
);

  initial begin
    load();
    current = 0.0;
  end

  always @(up or dn or helper_en)
    current = (helper_en === 1'b1) ? helper_current_a * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0)) : 0.0;

endmodule
