// Self-checking bench of the logic, with its loops closed around the loop model.
`timescale 1ps / 1fs
module logic_bench;

  import girth_pkg::*;

  localparam real LOCK_ERROR   = 10.0;   // ps, output against the injector's zero
  localparam int  COLD_LIMIT   = 1000;   // cycles, 4 us cold lock
  localparam int  RELOCK_LIMIT = 16;     // cycles after standby
  localparam int  LOSS_LATENCY = 8;      // cycles from a wrong or stopped edge to LOCK low
  localparam int  LONG_LIMIT   = 5000;   // cycles to relock after a fault
  localparam int  PHASE_GATE   = 48;     // phase_ok cycles before INJ may rise
  localparam real VCTRL_LOW    = 0.20;   // V, points of the band table
  localparam real VCTRL_MIDDLE = 0.325;
  localparam real VCTRL_HIGH   = 0.45;

  // LOGIC AND LOOP
  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = ADDR_STATUS;
  logic [7:0] reg_wdata = 8'd0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [2:0] nsel, icp;
  logic       fast, inj, track, preset, pd, en, div_rstn, divclk, phase_ok;
  logic       stall = 1'b0;
  real        drift = 0.0;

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

  // NSEL and div_rstn reach the divider divider_delay after the logic's outputs.
  real        divider_delay = 0.0;
  logic [2:0] nsel_late;
  logic       div_rstn_late;

  always @(nsel)
    nsel_late <= #(divider_delay) nsel;

  always @(div_rstn)
    div_rstn_late <= #(divider_delay) div_rstn;

  // Injections beyond the injector's reach are counted and printed, not failed: the logic
  // cannot see the phase finer than the sampler's quarter period.
  girth_loop loop (
    .ref_clk        (ref_clk),
    .band           (band),
    .nsel           (nsel_late),
    .icp            (icp),
    .fast           (fast),
    .inj            (inj),
    .track          (track),
    .preset         (preset),
    .pd             (pd),
    .en             (en),
    .div_rstn       (div_rstn_late),
    .divclk         (divclk),
    .phase_ok       (phase_ok),
    .stall          (stall),
    .drift          (drift),
    .tolerate_reach (1'b1)
  );

  real tref;
  real band_table [0:95];

  initial begin
    wait (loop.loaded);
    tref = 1e12 / loop.fref;
    for (int k = 0; k < 96; k++)
      band_table[k] = loop.band_f[k];
    forever begin
      #(tref / 2.0) ref_clk = 1'b1;
      #(tref / 2.0) ref_clk = 1'b0;
    end
  end

  // DIVCLK RISES PER REFERENCE CYCLE
  int divclk_rises = 0;
  always @(posedge divclk)
    divclk_rises = divclk_rises + 1;

  // CASE RESULT
  int    failures = 0;
  bit    case_ok;
  string problem, notes;

  task automatic fail(input string why);
    if (case_ok)
      problem = why;
    case_ok = 1'b0;
  endtask

  task automatic check(input bit condition, input string why);
    if (!condition)
      fail(why);
  endtask

  task automatic note(input string text);
    if (notes == "")
      notes = text;
    else
      notes = {notes, ", ", text};
  endtask

  // REGISTERS
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_wr = 1'b1;
    @(posedge ref_clk);
    #1;
    reg_wr = 1'b0;
    reg_addr = ADDR_STATUS;
    #1;
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] data);
    reg_addr = address;
    #1;
    data = reg_rdata;
    reg_addr = ADDR_STATUS;
    #1;
  endtask

  // ONE REFERENCE CYCLE, SAMPLED HALF A CYCLE AFTER REF
  // Every case moves on through cycle(), which reads STATUS and STATE and runs the monitors:
  // INJ may rise only after 8 cycles of phase_ok (standby exit excepted), and LOCK may not
  // stay high for more than LOSS_LATENCY cycles on an edge beyond a quarter period of PREF.
  int         cycle_count;
  logic [7:0] status, state;
  int         phase_run, wrong_run;
  logic       inj_before, track_before, en_before;
  int         gate_faults, wrong_lock_faults, inj_seen, lock_rises;
  int         preset_entries, search_entries;
  logic [7:0] state_before;
  int         track_fall, en_fall;

  function automatic bit lock();
    return status[STATUS_LOCK];
  endfunction

  function automatic bit edge_right();
    return loop.edge_valid && loop.edge_error < loop.period / 4.0
        && loop.edge_error > -loop.period / 4.0;
  endfunction

  function automatic bit output_right();
    return loop.edge_valid && loop.output_error <= LOCK_ERROR
        && loop.output_error >= -LOCK_ERROR;
  endfunction

  task automatic cycle;
    @(negedge ref_clk);
    #1;
    read_register(ADDR_STATUS, status);
    read_register(ADDR_STATE, state);
    cycle_count = cycle_count + 1;

    if (inj && !inj_before) begin
      inj_seen = inj_seen + 1;
      if (state[3:0] != ST_WAKE && phase_run < PHASE_GATE)
        gate_faults = gate_faults + 1;
    end
    phase_run = phase_ok ? phase_run + 1 : 0;

    wrong_run = (lock() && !edge_right()) ? wrong_run + 1 : 0;
    if (wrong_run > LOSS_LATENCY)
      wrong_lock_faults = wrong_lock_faults + 1;
    if (lock() && state_before[3:0] != ST_LOCKED && !edge_right())
      wrong_lock_faults = wrong_lock_faults + 1;
    if (state[3:0] == ST_LOCKED && state_before[3:0] != ST_LOCKED)
      lock_rises = lock_rises + 1;

    if (state[3:0] == ST_PRESET && state_before[3:0] != ST_PRESET)
      preset_entries = preset_entries + 1;
    if (state[3:0] == ST_SEARCH && state_before[3:0] != ST_SEARCH)
      search_entries = search_entries + 1;
    if (!track && track_before)
      track_fall = cycle_count;
    if (!en && en_before)
      en_fall = cycle_count;

    inj_before = inj;
    track_before = track;
    en_before = en;
    state_before = state;
  endtask

  task automatic run(input int count);
    repeat (count) cycle();
  endtask

  // Cycles until LOCK, or -1 after most cycles.
  task automatic wait_lock(input int most, output int took);
    took = -1;
    for (int k = 1; k <= most; k++) begin
      cycle();
      if (lock()) begin
        took = k;
        return;
      end
    end
  endtask

  task automatic wait_state(input logic [3:0] code, input int most, output int took);
    took = -1;
    for (int k = 1; k <= most; k++) begin
      cycle();
      if (state[3:0] == code) begin
        took = k;
        return;
      end
    end
  endtask

  // Cycles until the output stays within LOCK_ERROR of its ideal edge for 64 cycles, counted
  // from now, or -1.
  task automatic wait_output(input int most, output int took);
    int held;
    held = 0;
    took = -1;
    for (int k = 1; k <= most; k++) begin
      cycle();
      if (output_right()) begin
        if (held == 0)
          took = k;
        held = held + 1;
        if (held == 64)
          return;
      end else begin
        held = 0;
        took = -1;
      end
    end
    took = -1;
  endtask

  // BAND TABLE
  function automatic bit band_reaches(input int code, input real frequency);
    real low, high;
    low = loop.ring.band_f[3 * code] * (1.0 + drift);
    high = loop.ring.band_f[3 * code + 2] * (1.0 + drift);
    return frequency >= low && frequency <= high;
  endfunction

  task automatic scale_bands(input real factor);
    for (int k = 0; k < 96; k++)
      loop.ring.band_f[k] = band_table[k] * factor;
  endtask

  // As the ring runs it, piecewise linear between the points at 0.20, 0.325 and 0.45 V
  function automatic real band_frequency(input int code, input real vctrl);
    real low, middle, high;
    low = loop.ring.band_f[3 * code];
    middle = loop.ring.band_f[3 * code + 1];
    high = loop.ring.band_f[3 * code + 2];
    if (vctrl <= VCTRL_MIDDLE)
      return low + (vctrl - VCTRL_LOW) / (VCTRL_MIDDLE - VCTRL_LOW) * (middle - low);
    return middle + (vctrl - VCTRL_MIDDLE) / (VCTRL_HIGH - VCTRL_MIDDLE) * (high - middle);
  endfunction

  // CASE FRAME
  task automatic start_case(input int ratio);
    logic [7:0] readback;
    case_ok = 1'b1;
    problem = "";
    notes = "";
    rst_n = 1'b0;
    stall = 1'b0;
    drift = 0.0;
    divider_delay = 0.0;
    scale_bands(1.0);
    repeat (4) @(posedge ref_clk);
    loop.restart(0.0);
    cycle_count = 0;
    phase_run = 0;
    wrong_run = 0;
    gate_faults = 0;
    wrong_lock_faults = 0;
    inj_seen = 0;
    lock_rises = 0;
    preset_entries = 0;
    search_entries = 0;
    state_before = 8'd0;
    inj_before = 1'b0;
    track_before = 1'b0;
    en_before = 1'b0;
    track_fall = -1;
    en_fall = -1;
    @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    if (ratio != 24) begin
      write_register(ADDR_RATIO, 8'(ratio));
      read_register(ADDR_RATIO, readback);
      check(readback == 8'(ratio), $sformatf("RATIO reads %0d after a write of %0d", readback, ratio));
    end
  endtask

  task automatic run_checks(input bit window_expected);
    int model_faults;
    model_faults = loop.pfd.edge_faults + loop.pump.current_faults
                 + (window_expected ? 0 : loop.filter.window_faults);
    check(gate_faults == 0, $sformatf("INJ rose %0d times before 8 phase_ok cycles", gate_faults));
    check(wrong_lock_faults == 0,
          $sformatf("LOCK held on an edge beyond T/4 of PREF in %0d cycles", wrong_lock_faults));
    check(model_faults == 0, $sformatf("%0d model assertion failures", model_faults));
  endtask

  task automatic report(input string name);
    if (case_ok) begin
      $display("case %s: pass (%s)", name, notes);
    end else begin
      failures = failures + 1;
      $display("case %s: FAIL, %s (%s)", name, problem, notes);
    end
  endtask

  task automatic end_case(input string name, input bit window_expected = 1'b0);
    run_checks(window_expected);
    if (loop.ring.reach_misses != 0)
      note($sformatf("%0d injections beyond reach", loop.ring.reach_misses));
    report(name);
  endtask

  // Common end of a lock: right band, right edge, no flags.
  task automatic check_locked(input int ratio, input string what);
    real target;
    target = ratio * loop.fref;
    check(lock(), {what, ": LOCK low"});
    check(band_reaches(band, target), $sformatf("%s: band %0d cannot reach %.3f GHz", what, band,
                                                target * 1e-9));
    check(!status[STATUS_CAL_FAIL], {what, ": CAL_FAIL set"});
    check(nsel == 3'(ratio / 2 - 8) && icp == 3'(ratio / 2 - 8), {what, ": wrong NSEL or ICP"});
    check(edge_right(), $sformatf("%s: windowed edge %.1f ps from PREF", what, loop.edge_error));
    check(inj && track && !fast && !preset && !pd && en && div_rstn,
          {what, ": controls not those of lock"});
  endtask

  // DIVCLK rises over a span of reference cycles must match the span.
  task automatic check_rate(input int span, input string what);
    int first;
    first = divclk_rises;
    run(span);
    check(divclk_rises - first >= span - 1 && divclk_rises - first <= span + 1,
          $sformatf("%s: %0d DIVCLK rises in %0d cycles", what, divclk_rises - first, span));
  endtask

  // CASES

  task automatic cold_lock(input int ratio);
    int took, settled;
    start_case(ratio);
    wait_lock(COLD_LIMIT, took);
    if (took < 0) begin
      fail($sformatf("no LOCK within %0d cycles", COLD_LIMIT));
    end else begin
      note($sformatf("LOCK after %.2f us, band %0d", took * tref * 1e-6, band));
      check_locked(ratio, "at lock");
      check(!status[STATUS_LOSS_OF_LOCK], "LOSS_OF_LOCK set during cold start");
      wait_output(LONG_LIMIT, settled);
      if (settled < 0)
        fail("output not held within 10 ps of its ideal edge");
      else
        note($sformatf("output within 10 ps %.2f us after LOCK", (settled - 1) * tref * 1e-6));
      check_rate(200, "in lock");
      check(lock() && lock_rises == 1, "LOCK not held after it was first set");
    end
    end_case($sformatf("cold_lock_n%0d", ratio));
  endtask

  // The table is scaled so that 5 GHz lies a fifth of the way from one band to the next, at
  // VPRE where the search counts them: that band must win.
  task automatic between_bands;
    int took, nearer;
    real target, low, high, factor;
    target = 20 * loop.fref;
    nearer = -1;
    start_case(20);
    for (int b = 0; b < 31; b++)
      if (band_frequency(b, loop.preset_voltage) <= target
          && band_frequency(b + 1, loop.preset_voltage) > target)
        nearer = b;
    if (nearer < 0) begin
      fail("no pair of bands around 5 GHz in the table");
    end else begin
      low = band_frequency(nearer, loop.preset_voltage);
      high = band_frequency(nearer + 1, loop.preset_voltage);
      factor = target / (low + 0.2 * (high - low));
      scale_bands(factor);
      wait_lock(COLD_LIMIT, took);
      check(took > 0, "no LOCK within 4 us");
      check(band == 5'(nearer), $sformatf("band %0d chosen, the nearer is %0d", band, nearer));
      if (took > 0)
        check_locked(20, "at lock");
      note($sformatf("band %0d of %0d and %0d, table scaled by %.4f", band, nearer, nearer + 1,
                     factor));
    end
    end_case("between_bands");
  endtask

  // CAL_FAIL reached from the search and held, with injection never on
  task automatic check_calibration_fails;
    int took;
    wait_state(ST_CAL_FAIL, 2 * COLD_LIMIT, took);
    check(took > 0, "CAL_FAIL state not reached in 8 us");
    check(status[STATUS_CAL_FAIL], "CAL_FAIL not reported");
    run(1000);
    check(state[3:0] == ST_CAL_FAIL && status[STATUS_CAL_FAIL], "CAL_FAIL not held");
    check(inj_seen == 0 && !inj, "INJ turned on");
    check(lock_rises == 0 && !lock(), "LOCK reported");
    if (took > 0)
      note($sformatf("CAL_FAIL after %.2f us", took * tref * 1e-6));
  endtask

  // END BANDS
  // The table is scaled so that an end band runs offset from the target at the model's VPRE,
  // with the target beyond it: band 0 above the target, band 31 below. Where the band is to
  // lock, its window end must still reach the target on the scaled table. FAST acquisition
  // takes more than COLD_LIMIT to pull VCTRL that far from VPRE, so LONG_LIMIT applies.
  task automatic end_band(input string name, input int ratio, input real offset,
                          input bit locks);
    int  took, code, window_end;
    real target, factor;
    target = ratio * loop.fref;
    code = (offset > 0.0) ? 0 : 31;
    window_end = (code == 0) ? 0 : 3 * code + 2;
    start_case(ratio);
    factor = target * (1.0 + offset) / band_frequency(code, loop.preset_voltage);
    scale_bands(factor);
    note($sformatf("band %0d %.3f GHz at VPRE %.3f V and %.3f GHz at %.2f V, table scaled by %.4f",
                   code, band_frequency(code, loop.preset_voltage) * 1e-9, loop.preset_voltage,
                   loop.ring.band_f[window_end] * 1e-9, (code == 0) ? VCTRL_LOW : VCTRL_HIGH,
                   factor));
    if (locks) begin
      check((code == 0) ? loop.ring.band_f[window_end] < target
                        : loop.ring.band_f[window_end] > target,
            $sformatf("band %0d does not reach %.3f GHz at its window end", code, target * 1e-9));
      wait_lock(LONG_LIMIT, took);
      if (took < 0) begin
        fail($sformatf("no LOCK within %0d cycles, STATE %0d, STATUS 0x%02h", LONG_LIMIT,
                       state[3:0], status));
      end else begin
        check(band == 5'(code), $sformatf("band %0d chosen, the end band is %0d", band, code));
        check_locked(ratio, "at lock");
        note($sformatf("LOCK after %.2f us", took * tref * 1e-6));
      end
    end else begin
      check_calibration_fails();
    end
    end_case(name);
  endtask

  // No band reaches 6 GHz once every frequency is cut to 0.6 of the table.
  task automatic calibration_fails;
    start_case(24);
    scale_bands(0.6);
    check_calibration_fails();
    end_case("calibration_fails");
  endtask

  // The counter is slipped by two NODE rises, so the windowed edge lies two ring periods from
  // PREF: first while acquisition is about to pass its phase gate, then in lock.
  task automatic injection_two_periods_off;
    int took;
    start_case(24);
    wait_state(ST_ACQUIRE, COLD_LIMIT, took);
    check(took > 0, "acquisition not reached");
    while (state[3:0] == ST_ACQUIRE && phase_run < PHASE_GATE - 3 && cycle_count < 2 * COLD_LIMIT)
      cycle();
    check(state[3:0] == ST_ACQUIRE, "acquisition left before the slip");
    loop.counter.slip();
    run(PHASE_GATE);
    check(!inj, "INJ on within 8 cycles of a slip by two periods");
    wait_lock(LONG_LIMIT, took);
    check(took > 0, "no LOCK after the slip in acquisition");
    if (took > 0) begin
      check_locked(24, "after the slip in acquisition");
      run(100);
      loop.counter.slip();
      run(LOSS_LATENCY);
      check(!lock(), "LOCK still high two periods off");
      check(status[STATUS_LOSS_OF_LOCK], "LOSS_OF_LOCK not set two periods off");
      wait_lock(LONG_LIMIT, took);
      check(took > 0, "no LOCK after the slip in lock");
      if (took > 0) begin
        check_locked(24, "after the slip in lock");
        note($sformatf("relock after %.2f us", took * tref * 1e-6));
      end
    end
    end_case("injection_two_periods_off");
  endtask

  task automatic stopped_ring;
    int took, chosen;
    start_case(24);
    wait_lock(COLD_LIMIT, took);
    check(took > 0, "no cold LOCK");
    run(100);
    chosen = band;
    stall = 1'b1;
    run(LOSS_LATENCY);
    check(!lock(), "LOCK still high with the ring stopped");
    check(status[STATUS_LOSS_OF_LOCK], "LOSS_OF_LOCK not set");
    check(!inj, "INJ still on with the ring stopped");
    run(100 - LOSS_LATENCY);
    stall = 1'b0;
    wait_lock(LONG_LIMIT, took);
    check(took > 0, "no LOCK after the ring restarted");
    if (took > 0) begin
      check_locked(24, "after the restart");
      check(band == 5'(chosen), "band changed");
      note($sformatf("relock %.2f us after the restart", took * tref * 1e-6));
    end
    end_case("stopped_ring");
  endtask

  // From lock: entry opens the hold switch before the ring stops, and exit relocks the
  // output in RELOCK_LIMIT cycles without a new acquisition.
  task automatic standby(input int standby_cycles, input string name, input bit far);
    int took, chosen, released_at, relocked, locked_again;
    real held;
    start_case(24);
    wait_lock(COLD_LIMIT, took);
    check(took > 0, "no cold LOCK");
    run(5000);
    chosen = band;
    preset_entries = 0;
    search_entries = 0;
    track_fall = -1;
    en_fall = -1;
    write_register(ADDR_CTRL, 8'h01);
    run(4);
    check(status[STATUS_IN_STANDBY], "IN_STANDBY not set");
    check(pd && !en && !track && !inj && !div_rstn, "controls not those of standby");
    check(track_fall > 0 && en_fall > track_fall, "hold switch not opened before the ring stopped");
    held = loop.vctrl;
    run(standby_cycles - 5);
    check(pd && !en && !track, "standby left by itself");
    note($sformatf("droop %.3f mV", (held - loop.vctrl) * 1e3));
    write_register(ADDR_CTRL, 8'h00);
    released_at = cycle_count;
    if (!far) begin
      // Cycle 1 of wait_output is the one that the release edge starts.
      wait_output(RELOCK_LIMIT + 65, relocked);
      relocked = (relocked > 0) ? relocked - 1 : relocked;
      check(relocked >= 0 && relocked <= RELOCK_LIMIT,
            $sformatf("output within 10 ps %0d cycles after release", relocked));
      note($sformatf("output within 10 ps %0d cycles after release", relocked));
      wait_lock(64, locked_again);
      check(lock(), "LOCK not back after standby");
      check(preset_entries == 0 && search_entries == 0, "reacquired after standby");
    end else begin
      wait_lock(LONG_LIMIT, locked_again);
      check(locked_again > 0, "no LOCK after the long standby");
      check(preset_entries > 0 || search_entries > 0, "no reacquisition after a far droop");
      note($sformatf("LOCK %.2f us after release, %0d presets, %0d searches",
                     (cycle_count - released_at) * tref * 1e-6, preset_entries, search_entries));
    end
    if (lock())
      check_locked(24, "after standby");
    check(band == 5'(chosen) || search_entries > 0, "band changed without a search");
    end_case(name);
  endtask

  task automatic standby_in_acquisition;
    int took;
    start_case(24);
    wait_state(ST_ACQUIRE, COLD_LIMIT, took);
    check(took > 0, "acquisition not reached");
    run(20);
    write_register(ADDR_CTRL, 8'h01);
    run(4);
    check(status[STATUS_IN_STANDBY] && pd && !en && !inj, "standby not entered from acquisition");
    run(250);
    write_register(ADDR_CTRL, 8'h00);
    search_entries = 0;
    wait_lock(2 * COLD_LIMIT, took);
    check(took > 0, "no LOCK after standby from acquisition");
    check(search_entries == 1, $sformatf("%0d band searches after release, 1 expected",
                                         search_entries));
    if (took > 0) begin
      check_locked(24, "after standby");
      note($sformatf("LOCK %.2f us after release", took * tref * 1e-6));
    end
    end_case("standby_in_acquisition");
  endtask

  // After lock the ring runs 15% fast, beyond what the chosen band can pull back.
  task automatic drift_out_of_reach;
    int took, searches_at;
    start_case(24);
    wait_lock(COLD_LIMIT, took);
    check(took > 0, "no cold LOCK");
    run(100);
    preset_entries = 0;
    search_entries = 0;
    drift = 0.15;
    searches_at = -1;
    for (int k = 0; k < 20000 && searches_at < 0; k++) begin
      cycle();
      if (search_entries > 0)
        searches_at = preset_entries;
    end
    check(status[STATUS_LOSS_OF_LOCK], "LOSS_OF_LOCK not set");
    check(searches_at == 2, $sformatf("band search after %0d reacquisitions, 2 expected",
                                      searches_at));
    for (int k = 0; k < 20000 && !lock() && state[3:0] != ST_CAL_FAIL; k++)
      cycle();
    check(lock() || state[3:0] == ST_CAL_FAIL, "neither LOCK nor CAL_FAIL");
    run(2000);
    check(lock() || state[3:0] == ST_CAL_FAIL, "final state not held");
    check(search_entries <= 2, $sformatf("%0d band searches", search_entries));
    if (lock()) begin
      check_locked(24, "after the search");
      note($sformatf("locked on band %0d", band));
    end else begin
      check(!inj, "INJ on in CAL_FAIL");
      note("CAL_FAIL");
    end
    end_case("drift_out_of_reach", 1'b1);
  endtask

  task automatic ratio_change;
    int took;
    start_case(24);
    wait_lock(COLD_LIMIT, took);
    check(took > 0, "no cold LOCK");
    run(100);
    write_register(ADDR_RATIO, 8'd20);
    run(2);
    check(nsel == 3'd2 && icp == 3'd2, "NSEL and ICP not moved to N = 20");
    check(!lock(), "LOCK kept across a ratio change");
    wait_lock(2 * COLD_LIMIT, took);
    check(took > 0, "no LOCK at the new ratio");
    if (took > 0) begin
      check_locked(20, "at N = 20");
      check_rate(200, "at N = 20");
      note($sformatf("LOCK at N = 20 after %.2f us, band %0d", took * tref * 1e-6, band));
    end
    end_case("ratio_change");
  endtask

  // From lock at N = 16, RATIO is written to 24 with NSEL and div_rstn reaching the divider at
  // 16 delays spread over a reference cycle, so the new select meets every counter state.
  task automatic ratio_change_to_24;
    int    took, failed, misses;
    real   fastest, slowest;
    string failing, first_problem;
    failed = 0;
    misses = 0;
    fastest = 1e9;
    slowest = 0.0;
    failing = "";
    first_problem = "";
    for (int k = 0; k < 16; k++) begin
      start_case(16);
      wait_lock(COLD_LIMIT, took);
      check(took > 0, "no cold LOCK at N = 16");
      divider_delay = k * tref / 16.0;
      write_register(ADDR_RATIO, 8'd24);
      wait_lock(2 * COLD_LIMIT, took);
      check(took > 0, "no LOCK at N = 24");
      if (took > 0) begin
        check_locked(24, "at N = 24");
        check_rate(200, "at N = 24");
        fastest = (took < fastest) ? took : fastest;
        slowest = (took > slowest) ? took : slowest;
      end
      run_checks(1'b0);
      misses = misses + loop.ring.reach_misses;
      if (!case_ok) begin
        failed = failed + 1;
        if (first_problem == "")
          first_problem = problem;
        failing = {failing, (failing == "") ? "" : ", ",
                   $sformatf("%0d/16 (STATE %0d, STATUS 0x%02h)", k, state[3:0], status)};
      end
    end
    case_ok = (failed == 0);
    problem = $sformatf("fails at %0d of 16 delays, first %s", failed, first_problem);
    notes = "";
    if (failed != 0)
      note($sformatf("failing delays in Tref: %s", failing));
    if (slowest > 0.0)
      note($sformatf("LOCK at N = 24 after %.2f to %.2f us", fastest * tref * 1e-6,
                     slowest * tref * 1e-6));
    if (misses != 0)
      note($sformatf("%0d injections beyond reach", misses));
    report("ratio_change_to_24");
  endtask

  // A refused write changes no register and leaves the loop in lock.
  logic [7:0] earlier [0:5];
  logic [7:0] later [0:5];

  task automatic refused_write(input logic [2:0] address, input logic [7:0] data,
                               input string what);
    logic [7:0] value;
    write_register(ADDR_STATUS, 8'h08);
    for (int a = 0; a < 6; a++) begin
      read_register(3'(a), value);
      earlier[a] = value;
    end
    check(!earlier[ADDR_STATUS][STATUS_WRITE_REFUSED], {what, ": WRITE_REFUSED not cleared"});
    write_register(address, data);
    run(20);
    for (int a = 0; a < 6; a++) begin
      read_register(3'(a), value);
      later[a] = value;
    end
    check(later[ADDR_STATUS][STATUS_WRITE_REFUSED], {what, ": WRITE_REFUSED not set"});
    for (int a = 0; a < 6; a++)
      if (a != ADDR_STATUS)
        check(later[a] == earlier[a], $sformatf("%s: register %0d moved from %02h to %02h", what,
                                               a, earlier[a], later[a]));
    check(lock() && state[3:0] == ST_LOCKED, {what, ": lock lost"});
  endtask

  task automatic register_writes;
    int took;
    logic [7:0] value;
    start_case(24);
    wait_lock(COLD_LIMIT, took);
    check(took > 0, "no cold LOCK");
    run(50);
    refused_write(ADDR_RATIO, 8'd17, "N = 17");
    refused_write(ADDR_RATIO, 8'd14, "N = 14");
    refused_write(ADDR_RATIO, 8'd26, "N = 26");
    refused_write(ADDR_RATIO, 8'h38, "RATIO reserved bit");
    refused_write(ADDR_CTRL, 8'h10, "CTRL reserved bit");
    refused_write(ADDR_BAND_OVR, 8'h20, "BAND_OVR reserved bit");
    refused_write(ADDR_STATUS, 8'h01, "STATUS LOCK bit");
    refused_write(ADDR_BAND, 8'h03, "BAND");
    refused_write(ADDR_STATE, 8'h01, "STATE");
    refused_write(3'd6, 8'h01, "address 6");
    refused_write(3'd7, 8'h01, "address 7");

    // An accepted write must not refuse or restart
    write_register(ADDR_STATUS, 8'h08);
    write_register(ADDR_RATIO, 8'd24);
    run(20);
    read_register(ADDR_STATUS, value);
    check(!value[STATUS_WRITE_REFUSED], "N = 24 refused");
    check(lock() && state[3:0] == ST_LOCKED, "N = 24 rewritten broke lock");
    end_case("register_writes");
  endtask

  // RUN
  // +case=NAME runs one case alone.
  string only = "";

  function automatic bit wanted(input string name);
    return only == "" || only == name;
  endfunction

  initial begin
    void'($value$plusargs("case=%s", only));
    wait (loop.loaded);
    $display("parameters: corner %s", loop.corner);
    for (int ratio = 16; ratio <= 24; ratio += 2)
      if (wanted($sformatf("cold_lock_n%0d", ratio))) cold_lock(ratio);
    if (wanted("between_bands")) between_bands();
    if (wanted("end_band_low")) end_band("end_band_low", 16, 0.098, 1'b1);
    if (wanted("end_band_low_near")) end_band("end_band_low_near", 16, 0.0125, 1'b1);
    if (wanted("end_band_high")) end_band("end_band_high", 24, -0.065, 1'b1);
    if (wanted("end_band_beyond")) end_band("end_band_beyond", 16, 0.16, 1'b0);
    if (wanted("calibration_fails")) calibration_fails();
    if (wanted("injection_two_periods_off")) injection_two_periods_off();
    if (wanted("stopped_ring")) stopped_ring();
    if (wanted("standby_10us")) standby(2500, "standby_10us", 1'b0);
    if (wanted("standby_1ms")) standby(250000, "standby_1ms", 1'b1);
    if (wanted("standby_in_acquisition")) standby_in_acquisition();
    if (wanted("drift_out_of_reach")) drift_out_of_reach();
    if (wanted("ratio_change")) ratio_change();
    if (wanted("ratio_change_to_24")) ratio_change_to_24();
    if (wanted("register_writes")) register_writes();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
