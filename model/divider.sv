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

  logic q800 = 0, q400 = 0, q200 = 0, q100 = 0;
  logic last = 0;
  real  credit = 0.0;

  initial begin
    load();
    div800 = 0;
    div400 = 0;
    fb = 0;
    clk100 = 0;
    dropped = 0;
  end

  // Pass each edge, or above the first stage's top only its fitted share of them
  // The real first stage skips input cycles there, so every output runs slow and
  // irregular. A deterministic credit passes an edge each time it reaches one.
  // tank8 starts at zero from unknown at time zero, which is no edge.
  always @(tank8) begin
    bit edge_seen, pass;
    edge_seen = (tank8 === 1'b0 || tank8 === 1'b1) && tank8 !== last;
    last = tank8;
    pass = edge_seen;
    if (edge_seen && frequency > divider_max_hz) begin
      credit += divider_pass_share;
      if (credit >= 1.0) credit -= 1.0;
      else begin
        pass = 0;
        dropped++;
      end
    end
    if (pass) begin
      q800 = ~q800;
      if (q800) begin
        q400 = ~q400;
        if (q400) begin
          q200 = ~q200;
          if (q200) q100 = ~q100;
        end
      end
      div800 <= #(divider_delay_s * 1e12) q800;
      div400 <= #(divider_delay_s * 1e12) q400;
      fb <= #(divider_delay_s * 1e12) q200;
      clk100 <= #(divider_delay_s * 1e12) q100;
    end
  end

endmodule
