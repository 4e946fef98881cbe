// alsspll_control reset test

`timescale 1ns / 1ps

module reset_test;

  parameter int SEED = 20261;

  localparam int  OUTPUT_BITS  = 15;
  localparam real CLK_HALF_NS  = 5.0;
  localparam real SCLK_HALF_NS = 20.0;
  localparam real REF_HALF_NS  = 20.2;

  logic clk100, rst_n, en, ref_slow, ref_missing, in_window, above_mid, out_of_window;
  logic sclk, csn, mosi;

  wire       miso;
  wire [3:0] band;
  wire       ss_en, helper_en, monitor_en, preset, out_en, gate_reset, keep_on;
  wire       locked, lor, cal_fail;

  wire [OUTPUT_BITS-1:0] outputs = {miso, band, ss_en, helper_en, monitor_en, preset,
                                    out_en, gate_reset, keep_on, locked, lor, cal_fail};

  string output_names [OUTPUT_BITS] = '{"miso", "band[3]", "band[2]", "band[1]", "band[0]",
                                        "ss_en", "helper_en", "monitor_en", "preset", "out_en",
                                        "gate_reset", "keep_on", "locked", "lor", "cal_fail"};

  integer seed = SEED;
  logic   clock_running = 1'b0;
  logic   reference_running = 1'b0;
  logic   analog_running = 1'b0;
  logic   checking = 1'b0;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  integer unknown_outputs;
  integer cycles_run = 0;
  logic [7:0] read_value;

  alsspll_control dut (
    .clk100(clk100), .rst_n(rst_n), .en(en),
    .ref_slow(ref_slow), .ref_missing(ref_missing), .in_window(in_window),
    .above_mid(above_mid), .out_of_window(out_of_window),
    .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso),
    .band(band), .ss_en(ss_en), .helper_en(helper_en), .monitor_en(monitor_en),
    .preset(preset), .out_en(out_en), .gate_reset(gate_reset), .keep_on(keep_on),
    .locked(locked), .lor(lor), .cal_fail(cal_fail)
  );

  function automatic logic random_bit();
    return logic'($random(seed));
  endfunction

  // Run clk100 once the clock source starts
  always begin
    #(CLK_HALF_NS);
    if (clock_running)
      clk100 = !clk100;
  end

  // Toggle ref_slow about every two clk100 periods, with a slowly drifting phase
  always begin
    #(REF_HALF_NS);
    if (reference_running)
      ref_slow = !ref_slow;
  end

  // Drive the monitor outputs at random times against clk100
  always begin
    #(0.7 + ($random(seed) & 7));
    if (analog_running) begin
      in_window     = ($random(seed) & 7) != 0;
      above_mid     = random_bit();
      out_of_window = ($random(seed) & 15) == 0;
    end
  end

  // Record every output bit seen unknown
  always @(outputs or posedge clk100 or negedge clk100) begin
    if (checking) begin
      for (int i = 0; i < OUTPUT_BITS; i++) begin
        if ($isunknown(outputs[i]) && !unknown_seen[i]) begin
          unknown_seen[i] = 1'b1;
          $display("  %0.1f ns: %s is %b", $realtime, output_names[OUTPUT_BITS - 1 - i], outputs[i]);
        end
      end
    end
  end

  // Send one 16-bit SPI frame, MSB first
  task automatic spi_frame(input logic read, input logic [6:0] address,
                           input logic [7:0] data, output logic [7:0] received);
    logic [15:0] frame;
    frame = {read, address, data};
    received = '0;
    csn = 1'b0;
    #(SCLK_HALF_NS);
    for (int i = 15; i >= 0; i--) begin
      mosi = frame[i];
      #(SCLK_HALF_NS);
      sclk = 1'b1;
      if (i < 8)
        received[i] = miso;
      #(SCLK_HALF_NS);
      sclk = 1'b0;
    end
    #(SCLK_HALF_NS);
    csn = 1'b1;
    #(2.0 * SCLK_HALF_NS);
  endtask

  // Count clk100 cycles out of reset
  always @(posedge clk100)
    if (rst_n === 1'b1)
      cycles_run <= cycles_run + 1;

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk100);
  endtask

  initial begin
    $display("reset_test: seed %0d", SEED);

    // Drive every input unknown
    {clk100, rst_n, en, ref_slow, ref_missing, in_window, above_mid, out_of_window, sclk, csn, mosi} = 'x;
    #50;

    // Drive every input at random
    $display("reset_test: random inputs");
    repeat (80) begin
      {clk100, rst_n, en, ref_slow, ref_missing, in_window, above_mid, out_of_window, sclk, csn, mosi} = $random(seed);
      #(1.0 + ($random(seed) & 3));
    end

    // Assert reset with the clock running and the other inputs still random
    $display("reset_test: reset asserted");
    rst_n = 1'b0;
    #1;
    checking = 1'b1;
    clock_running = 1'b1;
    repeat (40) begin
      {en, ref_slow, ref_missing, in_window, above_mid, out_of_window, sclk, csn, mosi} = $random(seed);
      #(1.0 + ($random(seed) & 3));
    end

    // Settle the inputs to legal values
    sclk = 1'b0;
    csn = 1'b1;
    mosi = 1'b0;
    en = 1'b1;
    ref_missing = 1'b0;
    reference_running = 1'b1;
    analog_running = 1'b1;
    #100;

    $display("reset_test: reset released");
    @(negedge clk100);
    rst_n = 1'b1;

    // Run the sequence and the register block
    wait_cycles(20);
    spi_frame(1'b1, 7'h05, 8'h00, read_value);
    $display("reset_test: ID read 0x%h", read_value);
    spi_frame(1'b0, 7'h04, 8'h08, read_value);
    spi_frame(1'b1, 7'h04, 8'h00, read_value);
    $display("reset_test: LOCK_COUNT read 0x%h", read_value);
    wait_cycles(100);
    spi_frame(1'b1, 7'h02, 8'h00, read_value);
    $display("reset_test: STATUS read 0x%h", read_value);

    // Remove the reference for a while
    $display("reset_test: reference dropout");
    reference_running = 1'b0;
    ref_missing = 1'b1;
    wait_cycles(60);
    ref_missing = 1'b0;
    reference_running = 1'b1;
    wait_cycles(100);

    spi_frame(1'b0, 7'h00, 8'h09, read_value);
    spi_frame(1'b1, 7'h03, 8'h00, read_value);
    $display("reset_test: BAND read 0x%h", read_value);
    wait_cycles(60);

    // Drop en and raise it again
    $display("reset_test: en low");
    en = 1'b0;
    wait_cycles(30);
    en = 1'b1;
    wait_cycles(200);
    spi_frame(1'b1, 7'h02, 8'h00, read_value);
    $display("reset_test: STATUS read 0x%h", read_value);

    $display("reset_test: %0d clk100 cycles after reset", cycles_run);
    unknown_outputs = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      unknown_outputs += unknown_seen[i];
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0)
      $fatal(1, "reset_test: outputs unknown after reset");
    $finish;
  end

endmodule
