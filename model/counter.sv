// Divide-by-2 and twisted-ring counter of six flip-flops: DIVCLK and WIN once every N NODE rises.
`timescale 1ps / 1fs
module counter_model (
  input  logic       node,
  input  logic [2:0] nsel,
  input  logic       rstn,
  output logic       win,
  output logic       divclk
);

  logic [1:6] q;                      // q[1] newest
  logic       half;                   // divide-by-2, high before a counter clock
  logic       sampled;                // q[1] at the last NODE fall

  assign divclk = !q[2];

  // COUNTER CLOCK
  // Codes 5 to 7 select q6 alone, as code 4 does. Flip-flops 3 and 5 take gated inputs,
  // which leave the cycle of every ratio as it is and lead every other state into it
  // within a few clocks, so a change of NSEL cannot leave the ring in a false cycle.
  task automatic step;
    logic sel4, sel5, sel6, feedback;
    sel4 = !nsel[1] && !nsel[2];
    sel5 = !nsel[2] && (nsel[0] || nsel[1]);
    sel6 = nsel[2] || (nsel[1] && nsel[0]);
    feedback = !((sel4 && q[4]) || (sel5 && q[5]) || (sel6 && q[6]));
    q = {feedback, q[1], q[2] && (q[3] || !q[5]), q[3], q[4] && (q[3] || q[5]), q[5]};
  endtask

  // One counter clock more, so the window comes two NODE rises earlier
  task automatic slip;
    step();
  endtask

  // WINDOW
  // WIN opens at the NODE fall after q1 rises and closes at the next fall, so exactly one
  // NODE rise passes in it.
  task automatic sample;
    win = q[1] && !sampled;
    sampled = q[1];
  endtask

  // RESET
  task automatic clear;
    q = 6'b100000;
    half = 1'b0;
    sampled = 1'b0;
    win = 1'b0;
  endtask

  initial clear();

  always @(negedge rstn)
    clear();

  // The window stage is transparent while NODE is low, so a release with NODE low opens WIN
  // at once, and the first NODE rise after the release is the windowed one.
  always @(posedge rstn)
    if (!node)
      sample();

  always @(posedge node)
    if (rstn) begin
      if (half)
        step();
      half = !half;
    end

  always @(negedge node)
    if (rstn)
      sample();

endmodule
