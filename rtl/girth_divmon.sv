// DIVCLK count brought into the reference domain, with stop and rate checks.
`timescale 1ns / 1ps
module girth_divmon (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] gray,
  output logic [3:0] edges,      // DIVCLK edges in the last reference cycle
  output logic       stopped,
  output logic       rate_ok
);

  import girth_pkg::*;

  logic [3:0] gray_meta, gray_sync;
  logic [3:0] count, last_count;
  logic [2:0] still;
  logic [2*RATE_WINDOW-1:0] recent;   // two bits a cycle, newest lowest
  logic [4:0] window_sum;
  logic [1:0] clipped;

  // GRAY TO BINARY
  assign count   = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);
  assign edges   = count - last_count;
  assign clipped = (edges > 4'd3) ? 2'd3 : edges[1:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      last_count <= '0;
      still      <= '0;
      window_sum <= '0;
      recent     <= '0;
    end else begin
      gray_meta  <= gray;
      gray_sync  <= gray_meta;
      last_count <= count;

      // STOP CHECK
      if (edges != 4'd0)
        still <= '0;
      else if (still != STOP_CYCLES[2:0])
        still <= still + 3'd1;

      // EDGES OVER THE LAST WINDOW
      window_sum <= window_sum + 5'(clipped) - 5'(recent[2*RATE_WINDOW-1 -: 2]);
      recent     <= {recent[2*RATE_WINDOW-3:0], clipped};
    end
  end

  assign stopped = (still == STOP_CYCLES[2:0]);
  assign rate_ok = (window_sum >= 5'(RATE_WINDOW - RATE_SLACK))
                && (window_sum <= 5'(RATE_WINDOW + RATE_SLACK));

endmodule
