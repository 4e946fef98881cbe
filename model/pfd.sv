// Phase-frequency detector

`timescale 1ps / 1fs

module pfd
  import alsspll_model_pkg::*;
(
  input  logic ref_clk,
  input  logic fb,
  output logic up,
  output logic dn
);

  initial begin
    load();
    up = 0;
    dn = 0;
  end

  always @(posedge ref_clk) up = 1;
  always @(posedge fb) dn = 1;

  // Clear both after the reset delay
  always @(up or dn)
    if (up && dn) fork
      begin
        #(pfd_reset_s * 1e12);
        up = 0;
        dn = 0;
      end
    join_none

endmodule
