// Output buffer and clock gate

`timescale 1ps / 1fs

module clock_gate (
  input  logic tank8,
  input  logic power,
  input  logic out_en,
  input  logic gate_reset,
  output logic gate_open,
  output logic out_running
);

  logic first = 0, second = 0;

  // Synchronise out_en on the tank clock; gate_reset clears the synchroniser only
  always @(posedge tank8 or posedge gate_reset)
    if (gate_reset === 1'b1) begin
      first <= 0;
      second <= 0;
    end else begin
      first <= (out_en === 1'b1);
      second <= first;
    end

  // Open or close the latch while the clock is low
  initial gate_open = 0;
  always @(negedge tank8 or negedge power)
    if (power !== 1'b1) gate_open <= 0;
    else gate_open <= second;

  assign out_running = gate_open && (power === 1'b1);

endmodule
