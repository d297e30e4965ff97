// Band search by successive approximation on the DIVCLK count, then the nearer neighbour.
`timescale 1ns / 1ps
module girth_bandsearch #(
  parameter int FINE_REACH_PERCENT = 4,
  parameter int END_REACH_PERCENT  = 12
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic [3:0] edges,
  output logic [4:0] band,
  output logic       done,       // one cycle, fail valid with it
  output logic       fail
);

  import girth_pkg::*;

  // Largest distance from the window length, in counts of the final window,
  // that the fine range still brackets with VCTRL starting at mid-window.
  localparam int FINE_REACH = FINAL_WINDOW * FINE_REACH_PERCENT / 100;
  // And for an end band with the target beyond it, from VPRE to the far end of its window
  localparam int END_REACH  = FINAL_WINDOW * END_REACH_PERCENT / 100;

  logic       busy;
  logic [2:0] step;
  logic [6:0] timer;
  logic [7:0] count;
  logic [1:0] walk;
  logic [7:0] first_count;       // band counted before the current one
  logic [4:0] first_band;

  logic [6:0] window;
  logic [8:0] sum;
  logic [7:0] total;
  logic       window_end;
  logic       at_or_below;
  logic [4:0] bit_under_test;

  // COUNT OF THIS WINDOW
  assign window         = search_window(step);
  assign sum            = {1'b0, count} + {5'd0, edges};
  assign total          = sum[8] ? 8'hff : sum[7:0];
  assign window_end     = (timer == 7'(SEARCH_SETTLE_CYCLES) + window - 7'd1);
  assign at_or_below    = (total <= {1'b0, window});
  assign bit_under_test = 5'b10000 >> step;

  // NEIGHBOUR DECISION
  logic       first_below, second_below;
  logic [7:0] first_distance, second_distance;
  logic       take_second;
  logic [7:0] chosen_distance;

  always_comb begin
    first_below     = (first_count <= 8'(FINAL_WINDOW));
    second_below    = at_or_below;
    first_distance  = first_below ? 8'(FINAL_WINDOW) - first_count : first_count - 8'(FINAL_WINDOW);
    second_distance = second_below ? 8'(FINAL_WINDOW) - total : total - 8'(FINAL_WINDOW);
    take_second     = (second_distance < first_distance);
    chosen_distance = take_second ? second_distance : first_distance;
  end

  // An early SAR step with a 16-cycle window resolves only 1/16, so it can keep a bit for a
  // band up to 6% above the target. Both counted bands then lie on one side, and the search
  // walks on towards the target, a band at a time, before it gives up. Where that walk would
  // leave the bank (band 0 above the target, band 31 below it), the end band is kept if its
  // count lies within END_REACH.
  logic       one_side;
  logic [4:0] outermost;         // counted band nearest the target's side
  logic       at_end;
  logic [7:0] end_distance;
  logic       walk_on;
  logic       decide_fail;

  always_comb begin
    one_side     = (first_below == second_below);
    if (second_below)
      outermost = (first_band > band) ? first_band : band;
    else
      outermost = (first_band < band) ? first_band : band;
    at_end       = one_side && (outermost == (second_below ? 5'd31 : 5'd0));
    end_distance = (outermost == band) ? second_distance : first_distance;
    walk_on      = one_side && !at_end && (walk != 2'(WALK_LIMIT));
    decide_fail  = at_end ? (end_distance > 8'(END_REACH))
                          : (one_side || (chosen_distance > 8'(FINE_REACH)));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      step        <= '0;
      walk        <= '0;
      timer       <= '0;
      count       <= '0;
      first_count <= '0;
      first_band  <= '0;
      band        <= 5'b10000;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        busy  <= 1'b1;
        step  <= '0;
        walk  <= '0;
        timer <= '0;
        count <= '0;
        band  <= 5'b10000;
        fail  <= 1'b0;
      end else if (abort) begin
        busy <= 1'b0;
      end else if (busy) begin
        timer <= timer + 7'd1;
        count <= (timer < 7'(SEARCH_SETTLE_CYCLES)) ? 8'd0 : total;

        if (window_end) begin
          timer <= '0;
          count <= '0;
          if (step != 3'(NEIGHBOUR_STEP))
            step <= step + 3'd1;

          // SAR STEPS
          if (step < 3'(NEIGHBOUR_STEP - 1))
            band <= (at_or_below ? band : band & ~bit_under_test) | (bit_under_test >> 1);

          // LAST SAR STEP, THEN THE NEIGHBOUR ACROSS THE TARGET
          if (step == 3'(NEIGHBOUR_STEP - 1)) begin
            first_count <= total;
            first_band  <= band;
            band        <= (at_or_below && band != 5'd31) ? band + 5'd1 : band - 5'd1;
          end

          // NEARER OF THE TWO, OR ONE BAND FURTHER
          if (step == 3'(NEIGHBOUR_STEP) && walk_on) begin
            walk        <= walk + 2'd1;
            first_count <= total;
            first_band  <= band;
            band        <= second_below ? outermost + 5'd1 : outermost - 5'd1;
          end else if (step == 3'(NEIGHBOUR_STEP)) begin
            busy <= 1'b0;
            done <= 1'b1;
            fail <= decide_fail;
            if (at_end)
              band <= outermost;
            else if (!take_second)
              band <= first_band;
          end
        end
      end
    end
  end

endmodule
