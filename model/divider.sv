// Feedback divider

`timescale 1ps / 1fs

module divider
  import alsspll_model_pkg::*;
(
  input  logic    tank8,
  input  var real frequency,
  output logic    div800,
  output logic    div400,
  output logic    fb,
  output logic    clk100,
  output int      dropped
);

  logic q400 = 0, q200 = 0, q100 = 0;

  initial begin
    load();
    div800 = 0;
    div400 = 0;
    fb = 0;
    clk100 = 0;
    dropped = 0;
  end

  // Divide each edge, unless the tank runs above the first stage's top frequency
  // Above it the first stage drops cycles; the model then stops every output, clk100 included.
  always @(tank8) begin
    if (frequency > divider_max_hz) dropped++;
    else begin
      if (tank8) begin
        q400 = ~q400;
        if (q400) begin
          q200 = ~q200;
          if (q200) q100 = ~q100;
        end
      end
      div800 <= #(divider_delay_s * 1e12) tank8;
      div400 <= #(divider_delay_s * 1e12) q400;
      fb <= #(divider_delay_s * 1e12) q200;
      clk100 <= #(divider_delay_s * 1e12) q100;
    end
  end

endmodule
