// Divider probe

`timescale 1ps / 1fs

module divider_probe;

  import alsspll_model_pkg::*;

  logic tank8 = 0;
  real  frequency = 0.0;
  logic div800, div400, fb, clk100;
  int   dropped;
  int   fb_rises = 0, div400_rises = 0;

  divider u_divider (
    .tank8(tank8), .frequency(frequency), .div800(div800), .div400(div400), .fb(fb),
    .clk100(clk100), .dropped(dropped)
  );

  always @(posedge fb) fb_rises++;
  always @(posedge div400) div400_rises++;

  // Toggle tank8 count times, 4 tank cycles of 6.4 GHz apart
  task automatic edges(input int count);
    repeat (count) begin
      #(625);
      tank8 = ~tank8;
    end
    #(2000);
  endtask

  initial begin
    load();

    // below the top, then 10% above it
    frequency = 0.9 * divider_max_hz;
    edges(1024);
    $display("below_fb_rises = %0d", fb_rises);
    $display("below_div400_rises = %0d", div400_rises);
    $display("below_dropped = %0d", dropped);
    fb_rises = 0;
    div400_rises = 0;
    frequency = 1.1 * divider_max_hz;
    edges(1024);
    $display("above_fb_rises = %0d", fb_rises);
    $display("above_div400_rises = %0d", div400_rises);
    $display("above_dropped = %0d", dropped);
    $finish;
  end

endmodule
