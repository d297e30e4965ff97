// Counter model from every forced state and from reset, WIN and DIVCLK counted in NODE rises.
`timescale 1ps / 1fs
module tb_counter;

  localparam real PERIOD = 200.0;     // ps, NODE
  localparam int  SETTLE = 48;        // NODE rises given to a forced state
  localparam int  SPAN   = 96;        // NODE rises judged after them

  logic       node = 1'b0;
  logic       rstn = 1'b0;
  logic [2:0] nsel = 3'd0;
  logic       win, divclk;

  counter_model counter (
    .node   (node),
    .nsel   (nsel),
    .rstn   (rstn),
    .win    (win),
    .divclk (divclk)
  );

  // EVENT LOG
  // The rise is counted before NODE is driven, so the DIVCLK edges that it causes see their
  // own index.
  localparam int WINDOWED     = 0;
  localparam int DIVCLK_RISES = 1;
  localparam int DIVCLK_FALLS = 2;
  localparam int MOST         = 256;

  int rises;
  int events [0:2][0:MOST-1];
  int counts [0:2];
  int opened_at;
  int width_min, width_max;

  task automatic clear_log;
    rises = 0;
    counts = '{0, 0, 0};
    opened_at = -1;
    width_min = 1 << 30;
    width_max = -1;
  endtask

  task automatic log_event(input int kind);
    if (counts[kind] < MOST) begin
      events[kind][counts[kind]] = rises;
      counts[kind] = counts[kind] + 1;
    end
  endtask

  function automatic int first(input int kind);
    return (counts[kind] > 0) ? events[kind][0] : -1;
  endfunction

  always @(posedge divclk)
    log_event(DIVCLK_RISES);

  always @(negedge divclk)
    log_event(DIVCLK_FALLS);

  always @(posedge win)
    opened_at = rises;

  always @(negedge win)
    if (opened_at >= 0) begin
      width_min = (rises - opened_at < width_min) ? rises - opened_at : width_min;
      width_max = (rises - opened_at > width_max) ? rises - opened_at : width_max;
    end

  task automatic periods(input int count);
    repeat (count) begin
      #(PERIOD / 2.0);
      rises = rises + 1;
      node = 1'b1;
      if (win)
        log_event(WINDOWED);
      #(PERIOD / 2.0);
      node = 1'b0;
    end
  endtask

  // SPACING OF LOGGED RISES
  // Spacing between the rises logged after rise `after`, and whether they cover the rises up
  // to `through` without a gap longer than the largest spacing.
  task automatic spacing(input int kind, input int after, input int through, inout int low,
                         inout int high, output bit covered);
    int start, last, found, largest, gap;
    found = 0;
    largest = 0;
    start = -1;
    last = -1;
    for (int k = 0; k < counts[kind]; k++)
      if (events[kind][k] > after) begin
        if (found > 0) begin
          gap = events[kind][k] - last;
          low = (gap < low) ? gap : low;
          high = (gap > high) ? gap : high;
          largest = (gap > largest) ? gap : largest;
        end else begin
          start = events[kind][k];
        end
        last = events[kind][k];
        found = found + 1;
      end
    covered = found >= 2 && start - after <= largest && through - last < largest;
  endtask

  // EVERY STATE
  // The ring is forced while NODE is low, with either phase of the divide-by-2 and either
  // earlier sample of q1.
  task automatic every_state(input logic [2:0] code);
    int window_low, window_high, divclk_low, divclk_high, gaps, runs, widest, narrowest;
    bit window_covered, divclk_covered;
    window_low = 1 << 30;
    window_high = -1;
    divclk_low = 1 << 30;
    divclk_high = -1;
    narrowest = 1 << 30;
    widest = -1;
    gaps = 0;
    runs = 0;
    for (int state = 0; state < 64; state++)
      for (int phase = 0; phase < 2; phase++)
        for (int sample = 0; sample < 2; sample++) begin
          rstn = 1'b0;
          nsel = code;
          #(PERIOD);
          rstn = 1'b1;
          periods(3);
          #1;
          counter.q = 6'(state);
          counter.half = phase[0];
          counter.sampled = sample[0];
          clear_log();
          periods(SETTLE);
          opened_at = -1;
          width_min = 1 << 30;
          width_max = -1;
          periods(SPAN);
          spacing(WINDOWED, SETTLE, SETTLE + SPAN, window_low, window_high, window_covered);
          spacing(DIVCLK_RISES, SETTLE, SETTLE + SPAN, divclk_low, divclk_high, divclk_covered);
          narrowest = (width_min < narrowest) ? width_min : narrowest;
          widest = (width_max > widest) ? width_max : widest;
          if (!window_covered || !divclk_covered)
            gaps = gaps + 1;
          runs = runs + 1;
        end
    $display("code %0d: runs %0d, window period %0d to %0d, divclk period %0d to %0d, window rises %0d to %0d, gaps %0d",
             code, runs, window_low, window_high, divclk_low, divclk_high, narrowest, widest, gaps);
  endtask

  // RELEASE FROM RESET
  task automatic from_reset(input logic [2:0] code, input bit node_high);
    int window_low, window_high, divclk_low, divclk_high;
    bit window_covered, divclk_covered;
    window_low = 1 << 30;
    window_high = -1;
    divclk_low = 1 << 30;
    divclk_high = -1;
    nsel = code;
    periods(5);
    rstn = 1'b0;
    periods(5);
    if (node_high) begin
      #(PERIOD / 2.0);
      node = 1'b1;
    end
    #(PERIOD / 4.0);
    clear_log();
    rstn = 1'b1;
    #(PERIOD / 4.0);
    node = 1'b0;
    periods(4 * 24);
    spacing(WINDOWED, 0, 4 * 24, window_low, window_high, window_covered);
    spacing(DIVCLK_RISES, 0, 4 * 24, divclk_low, divclk_high, divclk_covered);
    $display("release code %0d, node %0s: window %0d, divclk fall %0d, divclk rise %0d, window period %0d to %0d, divclk period %0d to %0d, gaps %0d",
             code, node_high ? "high" : "low", first(WINDOWED), first(DIVCLK_FALLS),
             first(DIVCLK_RISES), window_low, window_high, divclk_low, divclk_high,
             !window_covered || !divclk_covered);
  endtask

  initial begin
    for (int code = 0; code < 8; code++)
      every_state(3'(code));
    for (int code = 0; code < 8; code++) begin
      from_reset(3'(code), 1'b0);
      from_reset(3'(code), 1'b1);
    end
    $display("done");
    $finish;
  end

endmodule
