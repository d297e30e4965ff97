// Divide-by-2 and counter: DIVCLK once every N NODE rises and the window around the N-th.
`timescale 1ps / 1fs
module counter_model (
  input  logic       node,
  input  logic [2:0] nsel,
  input  logic       rstn,
  output logic       win,
  output logic       divclk
);

  int ratio;
  int count;                          // NODE rises since the windowed one
  logic open_at_fall;

  initial begin
    win = 1'b0;
    divclk = 1'b0;
    ratio = 24;
    count = 0;
    open_at_fall = 1'b0;
  end

  // RESET
  // Released, the counter opens the window at once while NODE is low, or at the next NODE
  // fall, so the first NODE rise after the release is the windowed one.
  always @(negedge rstn) begin
    win = 1'b0;
    divclk = 1'b0;
    count = 0;
    open_at_fall = 1'b0;
  end

  always @(posedge rstn)
    if (!node)
      win = 1'b1;
    else
      open_at_fall = 1'b1;

  // COUNT
  always @(posedge node)
    if (rstn) begin
      if (win) begin
        count = 0;
        ratio = 16 + 2 * nsel;
        divclk = 1'b1;
      end else begin
        count = count + 1;
      end
      if (count == ratio / 2)
        divclk = 1'b0;
    end

  // WINDOW
  // WIN opens and closes while NODE is low, so exactly one NODE rise passes in it.
  always @(negedge node)
    if (rstn) begin
      if (win) begin
        win = 1'b0;
      end else if (open_at_fall || count == ratio - 1) begin
        win = 1'b1;
        open_at_fall = 1'b0;
      end
    end

endmodule
