// Crystal and clk100 wait probe

`timescale 1ps / 1fs

module crystal_probe;

  model_harness h ();

  int  rises = 0;
  real first_ps = -1.0, last_ps = -1.0, fall_ps = -1.0;
  int  run_us = 0;

  always @(posedge h.xo) begin
    rises++;
    if (first_ps < 0.0) first_ps = $realtime;
    last_ps = $realtime;
  end

  always @(negedge h.xo) fall_ps = $realtime;

  initial begin
    bit  seen;
    real start;
    int  count;

    // Run the crystal alone for a set time, for the memory check
    if ($value$plusargs("run_us=%d", run_us)) begin
      h.crystal_start(1000.0);
      #(run_us * 1e6);
      $display("rises = %0d", rises);
      $fflush();

      // Hold until stdin closes, so that the peak memory can be read from outside
      while ($fgetc(32'h8000_0000) != -1);
      $finish;
    end

    // Count edges and measure the high phase over 20 us
    h.crystal_start(1000.0);
    #(20e6);
    $display("rises_20us = %0d", rises);
    $display("first_rise_ps = %0.3f", first_ps);
    $display("high_ps = %0.3f", fall_ps - last_ps);

    // Advance the crystal by 10 ps and time the next rise
    h.crystal_advance(10.0);
    @(posedge h.xo);
    $display("advanced_rise_ps = %0.3f", $realtime);

    // Stop it and count edges over 10 us
    h.crystal_stop();
    count = rises;
    #(10e6);
    $display("rises_stopped = %0d", rises - count);

    // Wait for clk100 with the model unpowered, then with an edge forced 700 ps later
    start = $realtime;
    h.clk100_rise(3000.0, seen);
    $display("stopped_seen = %0d", seen);
    $display("stopped_wait_ps = %0.3f", $realtime - start);
    start = $realtime;
    fork
      begin
        #(700.0);
        force h.dut.clk100 = 1'b1;
      end
    join_none
    h.clk100_rise(3000.0, seen);
    $display("running_seen = %0d", seen);
    $display("running_wait_ps = %0.3f", $realtime - start);
    release h.dut.clk100;
    $finish;
  end

endmodule
