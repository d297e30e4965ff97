// Band search test: targets swept across a geometric band ladder and beyond both of its ends.
`timescale 1ns / 1ps
module tb_search;

  localparam real REF_HALF_NS = 2.0;
  localparam real COUNT_STEP  = 1.0 / 64.0;   // one count of the final window
  localparam real FINE_REACH  = 0.04;
  localparam real END_REACH   = 0.12;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       divclk = 1'b0;
  logic       phase_ok = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [4:0] band;
  logic [2:0] nsel, icp;
  logic       fast, inj, track, preset, pd, en, div_rstn;
  logic [7:0] reg_rdata;

  girth_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .divclk    (divclk),
    .phase_ok  (phase_ok),
    .band      (band),
    .nsel      (nsel),
    .icp       (icp),
    .fast      (fast),
    .inj       (inj),
    .track     (track),
    .preset    (preset),
    .pd        (pd),
    .en        (en),
    .div_rstn  (div_rstn),
    .reg_wr    (reg_wr),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata)
  );

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  // BAND LADDER
  // DIVCLK over fref at mid-window is speed * (1 + step) ** (band - 15).
  real speed = 1.0;
  real step = 0.04;
  real ratio;

  function automatic real band_error(input real scale, input real growth, input int code);
    return scale * ((1.0 + growth) ** (real'(code) - 15.0)) - 1.0;
  endfunction

  always @* ratio = 1.0 + band_error(speed, step, band);

  always begin
    if ((en !== 1'b1) || (div_rstn !== 1'b1)) begin
      divclk = 1'b0;
      #0.25;
    end else begin
      #(REF_HALF_NS / ratio) divclk = ~divclk;
    end
  end

  // SWEEP
  int errors = 0;
  int runs = 0;
  int failed = 0;

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  initial begin
    real nearest, chosen, below_range, above_range;
    logic must_pass, must_fail;

    for (int k = 0; k < 400; k++) begin
      case (k % 4)
        0: step = 0.023;
        1: step = 0.04;
        2: step = 0.06;
        default: step = 0.12;   // gaps wider than the fine reach
      endcase
      speed = 0.40 + k * 0.0041;
      #(0.37 * (k % 7));
      rst_n = 1'b0;
      #10 rst_n = 1'b1;
      wait (dut.band_search.done === 1'b1);
      @(negedge ref_clk);

      nearest = 1.0e9;
      for (int code = 0; code < 32; code++)
        if (magnitude(band_error(speed, step, code)) < nearest)
          nearest = magnitude(band_error(speed, step, code));
      chosen      = band_error(speed, step, band);
      below_range = band_error(speed, step, 0);    // positive: target under band 0
      above_range = band_error(speed, step, 31);   // negative: target over band 31

      // Beyond an end band that band must lie within the end reach, and between them the
      // nearest within the fine reach. Either outcome is allowed within one count of a limit.
      if (below_range > COUNT_STEP) begin
        must_fail = below_range > END_REACH + COUNT_STEP;
        must_pass = below_range < END_REACH - COUNT_STEP;
      end else if (above_range < -COUNT_STEP) begin
        must_fail = -above_range > END_REACH + COUNT_STEP;
        must_pass = -above_range < END_REACH - COUNT_STEP;
      end else begin
        must_fail = nearest > FINE_REACH + COUNT_STEP;
        must_pass = (below_range < -COUNT_STEP) && (above_range > COUNT_STEP)
                 && (nearest < FINE_REACH - COUNT_STEP);
      end

      runs++;
      if (dut.band_search.fail)
        failed++;
      if (must_fail && !dut.band_search.fail) begin
        errors++;
        $display("FAIL speed %0.4f step %0.3f: band %0d passed, error %0.4f", speed, step, band, chosen);
      end
      if (must_pass && dut.band_search.fail) begin
        errors++;
        $display("FAIL speed %0.4f step %0.3f: search failed, nearest band %0.4f away", speed, step, nearest);
      end
      if (must_pass && !dut.band_search.fail && (magnitude(chosen) > nearest + 2.0 * COUNT_STEP)) begin
        errors++;
        $display("FAIL speed %0.4f step %0.3f: band %0d is %0.4f away, nearest %0.4f", speed, step, band,
                 chosen, nearest);
      end
    end

    $display("search runs = %0d, failed as expected or allowed = %0d", runs, failed);
    $display("search errors = %0d", errors);
    $finish(0);
  end

endmodule
