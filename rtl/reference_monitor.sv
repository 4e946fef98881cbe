// Reference monitor

`timescale 1ns / 1ps

module reference_monitor #(
  parameter int EDGES_NEEDED = 8,
  parameter int GAP_MIN = 1,
  parameter int GAP_MAX = 3
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ref_slow,     // synchronised
  input  logic ref_missing,  // synchronised
  output logic valid,
  output logic lor
);

  logic       ref_slow_last;
  logic [2:0] gap;
  logic [3:0] edges;
  logic       edge_seen;
  logic       gap_good;

  assign edge_seen = ref_slow ^ ref_slow_last;
  assign gap_good  = (edges != 4'd0) && (gap >= 3'(GAP_MIN)) && (gap <= 3'(GAP_MAX));

  // Count edges at the expected spacing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_slow_last <= 1'b0;
      gap           <= 3'd0;
      edges         <= 4'd0;
    end else begin
      ref_slow_last <= ref_slow;

      if (ref_missing) begin
        gap   <= 3'd0;
        edges <= 4'd0;
      end else if (edge_seen) begin
        gap <= 3'd1;
        if (!gap_good)
          edges <= 4'd1;
        else if (edges != 4'(EDGES_NEEDED))
          edges <= edges + 4'd1;
      end else begin
        if (gap != 3'd7)
          gap <= gap + 3'd1;

        // Too long without an edge, so start again from the next one
        if (gap >= 3'(GAP_MAX))
          edges <= 4'd0;
      end
    end
  end

  // Register the flag
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      valid <= 1'b0;
    else
      valid <= (edges == 4'(EDGES_NEEDED)) && !ref_missing;
  end

  assign lor = !valid;

endmodule
