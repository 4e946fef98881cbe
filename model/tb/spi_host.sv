// SPI host for the benches

`timescale 1ps / 1fs

module spi_host (
  output logic sclk,
  output logic csn,
  output logic mosi,
  input  logic miso
);

  localparam real HALF_PS = 20000.0;

  initial begin
    sclk = 0;
    csn = 1;
    mosi = 0;
  end

  // Send one 16-bit frame in mode 0 and return the 8 bits read back
  task automatic frame(input logic read, input logic [6:0] address, input logic [7:0] data,
                       output logic [7:0] received);
    logic [15:0] word;
    word = {read, address, data};
    received = 0;
    csn = 0;
    #(HALF_PS);
    for (int i = 15; i >= 0; i--) begin
      mosi = word[i];
      #(HALF_PS);
      sclk = 1;
      if (i < 8) received = {received[6:0], miso};
      #(HALF_PS);
      sclk = 0;
    end
    #(HALF_PS);
    csn = 1;
    #(2 * HALF_PS);
  endtask

  task automatic write(input logic [6:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    frame(1'b0, address, data, ignored);
  endtask

  task automatic read(input logic [6:0] address, output logic [7:0] data);
    frame(1'b1, address, 8'h00, data);
  endtask

endmodule
