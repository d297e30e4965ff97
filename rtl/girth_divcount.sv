// Gray-coded count of DIVCLK edges, clocked by DIVCLK itself.
`timescale 1ns / 1ps
module girth_divcount (
  input  logic       divclk,
  input  logic       rst_n,
  output logic [3:0] gray
);

  logic [3:0] binary;
  logic [3:0] next;

  assign binary = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3);
  assign next   = binary + 4'd1;

  always_ff @(posedge divclk or negedge rst_n) begin
    if (!rst_n)
      gray <= '0;
    else
      gray <= next ^ (next >> 1);
  end

endmodule
