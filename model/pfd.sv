// Tri-state phase detector between PREF and the windowed NODE rise.
`timescale 1ps / 1fs
module pfd_model #(
  parameter real RESET_DELAY = 30.0   // ps
) (
  input  logic pref,
  input  logic node,
  input  logic win,
  input  logic en,
  input  logic in_lock,               // loop tracking in lock, for the edge check
  output logic up,
  output logic dn
);

  wire node_win = node & win;

  int rises;                          // NODE.WIN rises in this reference cycle
  int edge_faults = 0;

  initial begin
    up    = 1'b0;
    dn    = 1'b0;
    rises = 0;
  end

  // FLIP-FLOPS
  always @(posedge pref)
    if (en) up = 1'b1;

  always @(posedge node_win)
    if (en) dn = 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      up <= #(RESET_DELAY) 1'b0;
      dn <= #(RESET_DELAY) 1'b0;
    end

  always @(negedge en) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // ONE WINDOWED RISE PER REFERENCE CYCLE
  // Counted between PREF falls, half a reference cycle after REF, so that an edge that
  // moves past PREF after a phase step still lands in its own cycle.
  always @(posedge node_win)
    rises = rises + 1;

  always @(negedge pref) begin
    if (in_lock) begin
      assert (rises == 1) else begin
        edge_faults = edge_faults + 1;
        if (edge_faults <= 3)
          $error("pfd: %0d NODE.WIN rises in one reference cycle while in lock", rises);
      end
    end
    rises = 0;
  end

endmodule
