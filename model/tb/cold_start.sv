// Cold start for the CPU time of a 10 us run

`timescale 1ps / 1fs

module cold_start;

  model_harness h ();

  initial begin
    h.set_target(6.4e9);
    h.cold_start(0.0);
    #(10e6);
    $display("state = %s", h.state_name(h.state));
    $display("locked = %0d", h.locked);
    $display("assertion_failures = %0d", h.dut.assertion_failures);
    $finish;
  end

endmodule
