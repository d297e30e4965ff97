// Loop model with the logic: cold lock and relock after standby, as figures for girth.loopmodel.
`timescale 1ps / 1fs
module loop_run;

  localparam real LOCK_ERROR = 10.0;  // ps, output edge against the injector's zero
  localparam int  HOLD       = 64;    // cycles the output must stay within LOCK_ERROR

  // SETTINGS
  string mode;
  int    ratio = 24;
  int    limit = 5000;                // reference cycles before a lock is given up
  int    relock_limit = 2000;         // and a relock
  int    settle = 25000;              // cycles in lock before standby
  int    band_override = -1;          // band written to BAND_OVR, or none
  logic [7:0] control = 8'h00;        // CTRL bits kept across the standby writes
  longint standby_cycles = 2500;
  real   tref;

  // LOGIC AND LOOP
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [2:0] nsel, icp;
  logic       fast, inj, track, preset, pd, en, div_rstn, divclk, phase_ok;
  logic       tolerate_reach = 1'b0;

  girth_logic logic_top (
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

  girth_loop loop (
    .ref_clk        (ref_clk),
    .band           (band),
    .nsel           (nsel),
    .icp            (icp),
    .fast           (fast),
    .inj            (inj),
    .track          (track),
    .preset         (preset),
    .pd             (pd),
    .en             (en),
    .div_rstn       (div_rstn),
    .divclk         (divclk),
    .phase_ok       (phase_ok),
    .stall          (1'b0),
    .drift          (0.0),
    .tolerate_reach (tolerate_reach)
  );

  // REFERENCE
  initial begin
    wait (loop.loaded);
    tref = 1e12 / loop.fref;
    forever begin
      #(tref / 2.0) ref_clk = 1'b1;
      #(tref / 2.0) ref_clk = 1'b0;
    end
  end

  // FIRST BAND SEARCH
  // Its band, or its failure, for runs whose band table is measured as the search asks for it
  logic [3:0] state_before = 4'd0;
  bit         searched = 1'b0;

  always @(negedge ref_clk) begin
    if (!searched && state_before == 4'd2 && logic_top.state != 4'd2) begin
      searched = 1'b1;
      if (logic_top.state == 4'd7)
        $display("search_failed");
      else
        $display("searched_band = %0d", band);
    end
    state_before = logic_top.state;
  end

  // REGISTER WRITE
  // Returns the time of the REF edge that takes the write.
  task automatic write_register(input logic [2:0] address, input logic [7:0] data,
                                output real taken);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_wr = 1'b1;
    @(posedge ref_clk);
    taken = $realtime;
    #1;
    reg_wr = 1'b0;
    reg_addr = 3'd3;
  endtask

  // One reference cycle on: true when the logic reports LOCK, or when lock is not asked, and
  // the windowed NODE rise of the cycle lies within LOCK_ERROR of the injector's zero.
  task automatic next_cycle(input logic need_lock, output logic good);
    @(negedge ref_clk);
    #1;
    good = loop.edge_valid && loop.output_error <= LOCK_ERROR && loop.output_error >= -LOCK_ERROR
        && (!need_lock || reg_rdata[0]);
  endtask

  // Cycles from now until the output stays good for HOLD cycles; the first good cycle's
  // REF edge time comes back in first.
  task automatic until_held(input logic need_lock, input int most, output int cycles,
                            output real first);
    logic good;
    int   run;
    run = 0;
    for (int k = 1; k <= most; k++) begin
      next_cycle(need_lock, good);
      if (good) begin
        if (run == 0) begin
          cycles = k;
          first = $realtime - 1.0 - tref / 2.0;
        end
        run = run + 1;
        if (run == HOLD)
          return;
      end else begin
        run = 0;
      end
    end
    $fatal(1, "loop_run: the output was not held within %.0f ps of its ideal edge in %0d cycles",
           LOCK_ERROR, most);
  endtask

  task automatic check_model;
    if (loop.faults() != 0)
      $fatal(1, "loop_run: %0d model assertion failures", loop.faults());
  endtask

  // RUN
  initial begin
    real released, entered, taken, first;
    int  cycles;

    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "loop_run: no +mode=cold|relock");
    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("limit=%d", limit));
    void'($value$plusargs("relock_limit=%d", relock_limit));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("standby_cycles=%d", standby_cycles));
    void'($value$plusargs("band_override=%d", band_override));
    if (mode != "cold" && mode != "relock")
      $fatal(1, "loop_run: unknown mode %s", mode);
    tolerate_reach = $test$plusargs("tolerate_reach") || mode == "relock";
    if (ratio < 16 || ratio > 24 || ratio % 2 != 0)
      $fatal(1, "loop_run: ratio %0d is not one of 16 to 24, even", ratio);

    wait (loop.loaded);
    loop.restart(0.0);
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk);
    rst_n = 1'b1;
    released = $realtime;

    // The write lands while the sequencer settles the bias, before band search
    if (ratio != 24) begin
      repeat (3) @(posedge ref_clk);
      write_register(3'd1, 8'(ratio), taken);
      reg_addr = 3'd1;
      #1;
      if (reg_rdata != 8'(ratio))
        $fatal(1, "loop_run: RATIO reads %0d after a write of %0d", reg_rdata, ratio);
      reg_addr = 3'd3;
    end

    // A band override skips the band search, for runs that measured one band only
    if (band_override >= 0) begin
      if (band_override > 31)
        $fatal(1, "loop_run: band override %0d is not a band", band_override);
      // The registers leave reset a few cycles after rst_n, through the reset synchroniser
      repeat (3) @(posedge ref_clk);
      write_register(3'd2, 8'(band_override), taken);
      control = 8'h02;
      write_register(3'd0, control, taken);
      reg_addr = 3'd4;
      #1;
      if (reg_rdata != 8'(band_override))
        $fatal(1, "loop_run: BAND reads %0d after an override of %0d", reg_rdata, band_override);
      reg_addr = 3'd3;
    end

    until_held(1'b1, limit, cycles, first);
    if (mode != "relock")
      check_model();
    $display("ratio = %0d", ratio);
    $display("cold_lock_us = %.6f", (first - released) * 1e-6);
    $display("band = %0d", band);
    $display("vctrl_v = %.6f", loop.vctrl);

    // The relock is judged on its own, so injections beyond reach in the cold start are
    // printed and cleared, and counted as failures only from standby entry on.
    if (mode == "relock") begin
      repeat (settle) @(posedge ref_clk);
      $display("cold_reach_misses = %0d", loop.ring.reach_misses);
      loop.ring.reach_misses = 0;
      tolerate_reach = $test$plusargs("tolerate_reach");
      check_model();
      $display("vctrl_standby_v = %.6f", loop.vctrl);
      $display("vc1_standby_v = %.6f", loop.vc1);
      write_register(3'd0, control | 8'h01, entered);
      repeat (standby_cycles - 1) @(posedge ref_clk);
      write_register(3'd0, control, taken);
      $display("standby_us = %.6f", (taken - entered) * 1e-6);
      $display("vctrl_release_v = %.6f", loop.vctrl);
      $display("vc1_release_v = %.6f", loop.vc1);
      // Cycle 1 of until_held is the one that the release edge starts.
      until_held(1'b0, relock_limit, cycles, first);
      check_model();
      $display("relock_cycles = %0d", cycles - 1);
    end

    $display("reach_misses = %0d", loop.ring.reach_misses);
    $display("done");
    $finish;
  end

endmodule
