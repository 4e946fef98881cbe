// Lock detector

`timescale 1ns / 1ps

module lock_detector #(
  parameter int LOSS_COUNT = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       in_window,   // synchronised
  input  logic [7:0] lock_count,
  output logic       lock,
  output logic       loss
);

  logic [7:0] samples_in;
  logic [2:0] samples_out;

  // Count consecutive samples on each side of the window
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      samples_in  <= 8'd0;
      samples_out <= 3'd0;
      lock        <= 1'b0;
      loss        <= 1'b0;
    end else if (!enable) begin
      samples_in  <= 8'd0;
      samples_out <= 3'd0;
      lock        <= 1'b0;
      loss        <= 1'b0;
    end else if (in_window) begin
      samples_out <= 3'd0;
      if (samples_in < lock_count)
        samples_in <= samples_in + 8'd1;
      if ({1'b0, samples_in} + 9'd1 >= {1'b0, lock_count})
        lock <= 1'b1;
    end else begin
      samples_in <= 8'd0;
      if (samples_out != 3'(LOSS_COUNT))
        samples_out <= samples_out + 3'd1;
      if (samples_out + 3'd1 >= 3'(LOSS_COUNT))
        loss <= 1'b1;
    end
  end

endmodule
