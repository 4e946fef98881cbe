// Helper charge pump

`timescale 1ps / 1fs

module helper_pump
  import alsspll_model_pkg::*;
(
  input  logic    up,
  input  logic    dn,
  input  logic    helper_en,
  input  logic    fb,
  output var real current
);

  // The pump's flop keeps it on until the fall of fb after helper_en drops, and its RC
  // clears the flop about 6.8 ns after helper_en falls.
  localparam real CLEAR_S = 6.8e-9;

  logic hold = 1'b0, clear_b = 1'b0, on;

  initial begin
    load();
    current = 0.0;
  end

  // clear behind helper_en
  always @(helper_en) clear_b <= #(CLEAR_S * 1e12) (helper_en === 1'b1);

  // take helper_en at the fall of fb
  always @(negedge fb or negedge clear_b)
    if (clear_b !== 1'b1) hold <= 1'b0;
    else hold <= (helper_en === 1'b1);

  assign on = (helper_en === 1'b1) || (hold === 1'b1);

  always @(up or dn or on)
    current = on ? helper_current_a * ((up === 1'b1 ? 1.0 : 0.0) - (dn === 1'b1 ? 1.0 : 0.0)) : 0.0;

endmodule
