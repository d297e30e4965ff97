// Directed sequence test of girth_logic around a behavioural ring and divider.
`timescale 1ns / 1ps
module tb_smoke;

  import girth_pkg::*;

  localparam real REF_HALF_NS = 2.0;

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

  // RING AND DIVIDER MODEL
  // Free-running DIVCLK over fref is speed * (0.60 + 0.027 * band) * 24 / N. At speed 1 the
  // nearest band is 15 for N = 24 and 2 or 3 for N = 16. With the hold switch closed or
  // injection on, and the band within 6% of the target, the loop is taken as pulled in at once.
  real  speed = 1.0;
  logic stop_ring = 1'b0;
  logic phase_bad = 1'b0;
  int   errors = 0;

  function automatic real free_ratio(input real scale, input logic [4:0] code, input logic [2:0] ratio_code);
    return scale * (0.60 + 0.027 * code) * 24.0 / (16.0 + 2.0 * ratio_code);
  endfunction

  real  ratio;
  logic pulled;
  always @* ratio = free_ratio(speed, band, nsel);
  assign pulled = (track || inj) && (ratio > 0.94) && (ratio < 1.06);

  always begin
    if ((en !== 1'b1) || (div_rstn !== 1'b1) || stop_ring || (ratio < 0.1)) begin
      divclk = 1'b0;
      #0.25;
    end else if (pulled) begin
      #(REF_HALF_NS) divclk = ~divclk;
    end else begin
      #(REF_HALF_NS / ratio) divclk = ~divclk;
    end
  end

  always @(negedge ref_clk)
    phase_ok <= pulled && en && div_rstn && !phase_bad && !stop_ring;

  // HELPERS
  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_wr    = 1'b1;
    reg_addr  = address;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_wr    = 1'b0;
    reg_wdata = 8'd0;
  endtask

  task automatic read(input logic [2:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    #0.1 data = reg_rdata;
  endtask

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      errors++;
      $display("FAIL %0t ns: %s", $time / 1000, what);
    end
  endtask

  // Cycles until STATE reads the given code, at most limit
  task automatic wait_state(input state_t wanted, input int limit, output int waited);
    waited = 0;
    while ((dut.sequencer.state_q != wanted) && (waited < limit)) begin
      @(posedge ref_clk);
      #0.1;
      waited++;
    end
  endtask

  // Cycle of the last change of each sequenced output
  int   mark;
  int   now_cycle = 0;
  int   changed_track, changed_inj, changed_en, changed_pd, changed_div;
  logic last_track, last_inj, last_en, last_pd, last_div;

  always @(posedge ref_clk) begin
    now_cycle++;
    #0.1;
    if (track !== last_track) changed_track = now_cycle;
    if (inj !== last_inj)     changed_inj = now_cycle;
    if (en !== last_en)       changed_en = now_cycle;
    if (pd !== last_pd)       changed_pd = now_cycle;
    if (div_rstn !== last_div) changed_div = now_cycle;
    {last_track, last_inj, last_en, last_pd, last_div} = {track, inj, en, pd, div_rstn};
  end

  // STATE TRACE
  logic trace;
  initial trace = $test$plusargs("trace");
  always @(posedge ref_clk) begin
    #0.2;
    if (trace && (dut.sequencer.state_q != dut.sequencer.state_d))
      $display("%0d: state %0d -> %0d, band %0d", now_cycle, dut.sequencer.state_q,
               dut.sequencer.state_d, band);
    if (trace && dut.band_search.done)
      $display("%0d: search done, fail %0d, band %0d", now_cycle, dut.band_search.fail, band);
  end

  // SEQUENCE
  logic [7:0] data;
  logic [4:0] locked_band;
  int         waited, at_track, at_inj, at_en, at_pd, at_div;

  initial begin
    #0.1 rst_n = 1'b0;
    cycles(4);
    @(negedge ref_clk) rst_n = 1'b1;

    // COLD LOCK
    wait_state(ST_LOCKED, 4000, waited);
    $display("cold lock after %0d cycles (%0.2f us), band %0d", waited, waited * 0.004, band);
    check(dut.sequencer.state_q == ST_LOCKED, "cold lock reached");
    check(waited <= 1000, "cold lock within 4 us");
    check(band == 5'd15, "band 15 chosen");
    read(ADDR_STATUS, data);
    check(data == 8'h01, "STATUS reads LOCK alone");
    read(ADDR_RATIO, data);
    check(data == 8'd24, "RATIO reads 24 after reset");
    read(ADDR_STATE, data);
    check(data == 8'(ST_LOCKED), "STATE reads the lock code");
    check(inj && track && !fast && !preset && en && !pd && div_rstn, "outputs in lock");
    check(nsel == 3'd4 && icp == 3'd4, "codes for N = 24");
    locked_band = band;

    // REFUSED WRITES
    write(ADDR_RATIO, 8'd17);
    write(ADDR_RATIO, 8'd26);
    write(ADDR_CTRL, 8'h10);
    write(ADDR_BAND, 8'h03);
    read(ADDR_STATUS, data);
    check(data == 8'h09, "WRITE_REFUSED after refused writes");
    read(ADDR_RATIO, data);
    check(data == 8'd24, "RATIO kept after refused writes");
    read(ADDR_CTRL, data);
    check(data == 8'h00, "CTRL kept after a refused write");
    write(ADDR_STATUS, 8'h0b);
    read(ADDR_STATUS, data);
    check(data == 8'h09, "STATUS write with a read-only bit refused");
    write(ADDR_STATUS, 8'h08);
    read(ADDR_STATUS, data);
    check(data == 8'h01, "WRITE_REFUSED cleared by W1C");
    check(dut.sequencer.state_q == ST_LOCKED, "still locked after register traffic");

    // STANDBY ENTRY
    write(ADDR_CTRL, 8'h01);
    mark = now_cycle - 1;
    cycles(10);
    at_track = changed_track - mark;
    at_inj   = changed_inj - mark;
    at_pd    = changed_pd - mark;
    $display("standby entry: track low %0d, inj low %0d, pd high %0d", at_track, at_inj, at_pd);
    check(at_inj == at_track + 1, "INJ falls one cycle after TRACK");
    check(at_pd == at_inj + 1, "PD rises one cycle after INJ");
    check(!en && !div_rstn, "ring and divider stopped");
    cycles(100);
    read(ADDR_STATUS, data);
    check(data == 8'h10, "IN_STANDBY alone");
    check(band == locked_band, "band kept in standby");

    // STANDBY EXIT
    write(ADDR_CTRL, 8'h00);
    mark = now_cycle - 1;
    cycles(20);
    at_pd    = changed_pd - mark;
    at_en    = changed_en - mark;
    at_inj   = changed_inj - mark;
    at_div   = changed_div - mark;
    at_track = changed_track - mark;
    $display("standby exit: pd low %0d, en and inj high %0d %0d, div_rstn %0d, track %0d",
             at_pd, at_en, at_inj, at_div, at_track);
    check(at_en == at_pd + 3, "EN three cycles after PD");
    check(at_inj == at_en, "INJ together with EN");
    check(at_div == at_en + 1, "div_rstn one cycle after EN");
    check(at_track == at_div + 7, "TRACK seven cycles after div_rstn");
    wait_state(ST_LOCKED, 100, waited);
    $display("relock confirmed %0d cycles after the exit write", now_cycle - mark);
    check(dut.sequencer.state_q == ST_LOCKED, "lock confirmed after standby");
    check(now_cycle - mark <= 49, "lock confirmed within 48 cycles of the exit edge");
    check(band == locked_band, "band kept after standby");

    // LOSS OF LOCK BY PHASE
    @(negedge ref_clk) phase_bad = 1'b1;
    cycles(5);
    phase_bad = 1'b0;
    read(ADDR_STATUS, data);
    check(data[STATUS_LOSS_OF_LOCK] && !data[STATUS_LOCK], "LOSS_OF_LOCK after four missed cycles");
    check(!inj && preset && !track, "injection off and preset on loss");
    wait_state(ST_LOCKED, 2000, waited);
    $display("reacquired %0d cycles after the loss", waited);
    check(dut.sequencer.state_q == ST_LOCKED, "reacquired after a loss");
    write(ADDR_STATUS, 8'h02);

    // LOSS OF LOCK BY A STOPPED DIVCLK
    @(negedge ref_clk) stop_ring = 1'b1;
    cycles(8);
    check(dut.sequencer.state_q != ST_LOCKED, "stopped DIVCLK ends lock");
    stop_ring = 1'b0;
    wait_state(ST_LOCKED, 2000, waited);
    check(dut.sequencer.state_q == ST_LOCKED, "reacquired after a stopped DIVCLK");
    write(ADDR_STATUS, 8'h02);

    // NEW RATIO
    write(ADDR_RATIO, 8'd16);
    check(nsel == 3'd0 && icp == 3'd0, "codes for N = 16");
    wait_state(ST_LOCKED, 2000, waited);
    $display("locked at N = 16 on band %0d after %0d cycles", band, waited);
    check(dut.sequencer.state_q == ST_LOCKED && (band == 5'd2 || band == 5'd3), "lock at N = 16");

    // UNREACHABLE TARGET
    speed = 0.5;
    write(ADDR_RATIO, 8'd24);
    wait_state(ST_CAL_FAIL, 2000, waited);
    read(ADDR_STATUS, data);
    check(data[STATUS_CAL_FAIL], "CAL_FAIL with every band below the target");
    cycles(50);
    check(!inj && !track, "injection stays off after CAL_FAIL");

    // BAND OVERRIDE, TARGET REACHABLE AGAIN
    speed = 1.0;
    write(ADDR_BAND_OVR, 8'd15);
    write(ADDR_CTRL, 8'h02);
    wait_state(ST_LOCKED, 2000, waited);
    check(dut.sequencer.state_q == ST_LOCKED && band == 5'd15, "lock on the override band");
    read(ADDR_STATUS, data);
    check(!data[STATUS_CAL_FAIL], "CAL_FAIL cleared by the override");

    // STANDBY DURING THE BAND SEARCH
    write(ADDR_CTRL, 8'h00);
    cycles(60);
    check(dut.sequencer.state_q == ST_SEARCH, "band search after the override is dropped");
    write(ADDR_CTRL, 8'h01);
    cycles(10);
    check(dut.sequencer.state_q == ST_STANDBY, "standby honoured during the band search");
    write(ADDR_CTRL, 8'h00);
    cycles(3);
    check(dut.sequencer.state_q == ST_SETTLE, "cold restart after standby from the band search");
    wait_state(ST_LOCKED, 2000, waited);
    check(dut.sequencer.state_q == ST_LOCKED, "lock after the cold restart");

    // INJECTION OVERRIDE
    write(ADDR_CTRL, 8'h04);
    @(negedge ref_clk);
    check(inj == 1'b0, "INJ forced low");
    write(ADDR_CTRL, 8'h0c);
    @(negedge ref_clk);
    check(inj == 1'b1, "INJ forced high");
    write(ADDR_CTRL, 8'h00);

    // ACQUISITION THAT NEVER SUCCEEDS ENDS IN CAL_FAIL
    write(ADDR_STATUS, 8'h0a);
    @(negedge ref_clk) phase_bad = 1'b1;
    wait_state(ST_CAL_FAIL, 20000, waited);
    $display("acquisition without phase_ok gave CAL_FAIL after %0d cycles", waited);
    read(ADDR_STATUS, data);
    check(data[STATUS_CAL_FAIL] && data[STATUS_LOSS_OF_LOCK], "CAL_FAIL and LOSS_OF_LOCK after failed attempts");
    check(!inj, "injection off after failed attempts");

    $display("smoke errors = %0d", errors);
    $finish(0);
  end

  // Stops a hung run
  initial begin
    #200000;
    $display("smoke errors = time-out");
    $finish(0);
  end

endmodule
