// Injection-locked ring with its band bank: NODE rises from the band table and the injector.
`timescale 1ps / 1fs
module ring_osc_model #(
  parameter real START_DELAY = 125.0, // ps, first NODE rise after EN, as PREF after REF
  parameter real START_LAG   = 1.0 / 6.0, // and then one stage delay late
  parameter real LEAD        = 0.25   // period share from PULSE to the zero, as in
                                      // pulse_gen_model
) (
  input  logic       en,
  input  logic [4:0] band,
  input  real        vctrl,
  input  real        level,           // bias share of the settled starving current
  input  logic       pulse,           // rises LEAD of a period before the injector's zero
  input  logic       stall,           // fault: ring stopped while EN is high
  input  real        drift,           // fault: relative shift of the free-running frequency
  input  logic       tolerate_reach,  // count injections beyond reach without an error
  output logic       node,
  output real        period           // free-running period, ps
);

  localparam real WINDOW_LOW  = 0.20;
  localparam real WINDOW_MID  = 0.325;
  localparam real WINDOW_HIGH = 0.45;
  localparam real LEVEL_FLOOR = 1e-6;
  localparam int  POINTS      = 32;   // single injections in each table
  localparam real PERIOD_4G   = 250.0;
  localparam real PERIOD_6G   = 1e12 / 6e9;

  // Loaded by the loop top. The tables are set 0 at 4 GHz and set 1 at 6 GHz, in s against
  // the injector's zero, rising in the free-running error.
  real band_f [0:95];                 // Hz at 0.20, 0.325, 0.45 V
  real inj_free [0:1][0:POINTS-1];    // where the injected rise falls without the injection
  real inj_error [0:1][0:POINTS-1];   // and with it
  real inj_correction [0:1][0:POINTS-1];  // lead of the rises after it
  real inj_reach_s = 40e-12;          // at 6 GHz

  logic running;
  logic risen;                        // a NODE rise since the ring started
  real  phase;                        // cycles since the last rise, at t_update
  real  frequency;                    // Hz since t_update
  real  t_update, t_rise, t_next;
  real  error;                        // ps, last injected rise against the zero
  real  pending;                      // ps, delay of the rises after the injected one
  logic table_checked = 1'b0;
  int   reach_misses = 0;

  initial begin
    node = 1'b0;
    running = 1'b0;
    risen = 1'b0;
    phase = 0.0;
    frequency = 1e9;
    period = 1e3;
    t_update = 0.0;
    t_rise = 0.0;
    t_next = 0.0;
    error = 0.0;
    pending = 0.0;
  end

  // FREE-RUNNING FREQUENCY
  // Piecewise linear in VCTRL between the three points of the band. Outside the window the
  // frequency is held at the end point.
  function automatic real free_frequency();
    real v, f;
    int  b;
    b = band;
    v = vctrl;
    if (v <= WINDOW_LOW)
      f = band_f[3 * b];
    else if (v < WINDOW_MID)
      f = band_f[3 * b] + (v - WINDOW_LOW) / (WINDOW_MID - WINDOW_LOW)
                          * (band_f[3 * b + 1] - band_f[3 * b]);
    else if (v < WINDOW_HIGH)
      f = band_f[3 * b + 1] + (v - WINDOW_MID) / (WINDOW_HIGH - WINDOW_MID)
                              * (band_f[3 * b + 2] - band_f[3 * b + 1]);
    else
      f = band_f[3 * b + 2];
    return f * (level > LEVEL_FLOOR ? level : LEVEL_FLOOR) * (1.0 + drift);
  endfunction

  // BANDS NOT MEASURED
  // A band whose three points are all 0 was left out of the table. The run ends as soon as the
  // ring needs it, so that its caller can measure that band and run again.
  task automatic need_band;
    int b;
    b = band;
    if (band_f[3 * b] == 0.0 && band_f[3 * b + 1] == 0.0 && band_f[3 * b + 2] == 0.0) begin
      $display("band %0d not measured", b);
      $finish;
    end
  endtask

  // MEASURED INJECTIONS
  // Advance of the injected rise and lead of the rises after it at the free-running error x
  // (ps at the set's own frequency), linear between the points and held beyond the ends.
  task automatic measured(input int set, input real x, output real advance,
                          output real correction);
    real x0, x1, w;
    int  k;
    k = 0;
    while (k < POINTS - 2 && x > inj_free[set][k + 1] * 1e12)
      k = k + 1;
    x0 = inj_free[set][k] * 1e12;
    x1 = inj_free[set][k + 1] * 1e12;
    w = (x - x0) / (x1 - x0);
    w = (w < 0.0) ? 0.0 : (w > 1.0) ? 1.0 : w;
    advance = 1e12 * ((1.0 - w) * (inj_error[set][k] - inj_free[set][k])
                      + w * (inj_error[set][k + 1] - inj_free[set][k + 1]));
    correction = 1e12 * ((1.0 - w) * inj_correction[set][k] + w * inj_correction[set][k + 1]);
  endtask

  task automatic check_tables;
    for (int set = 0; set < 2; set++)
      for (int k = 1; k < POINTS; k++)
        if (inj_free[set][k] <= inj_free[set][k - 1])
          $fatal(1, "ring_osc: the %0s injection table does not rise at point %0d",
                 set ? "6 GHz" : "4 GHz", k + 1);
    table_checked = 1'b1;
  endtask

  // Both tables are taken in shares of their own period and weighed linearly in frequency
  // between 4 and 6 GHz, held beyond them.
  task automatic injection(input real x, output real advance, output real correction);
    real period_now, w, advance_4g, correction_4g, advance_6g, correction_6g;
    period_now = 1e12 / frequency;
    w = (frequency - 4e9) / 2e9;
    w = (w < 0.0) ? 0.0 : (w > 1.0) ? 1.0 : w;
    measured(0, x * PERIOD_4G / period_now, advance_4g, correction_4g);
    measured(1, x * PERIOD_6G / period_now, advance_6g, correction_6g);
    advance = period_now * ((1.0 - w) * advance_4g / PERIOD_4G + w * advance_6g / PERIOD_6G);
    correction = period_now * ((1.0 - w) * correction_4g / PERIOD_4G
                               + w * correction_6g / PERIOD_6G);
  endtask

  // PHASE
  task automatic catch_up;
    phase = phase + ($realtime - t_update) * 1e-12 * frequency;
    t_update = $realtime;
  endtask

  task automatic schedule;
    t_next = t_update + (1.0 - phase) / frequency * 1e12;
    period = 1e12 / frequency;
    disable oscillate.wait_rise;
  endtask

  task automatic retune;
    need_band();
    catch_up();
    frequency = free_frequency();
    schedule();
  endtask

  // START AND STOP
  // The stopped ring holds node A high and NODE low. EN is taken from the REF edge like PREF,
  // and node A falls one stage delay later, so the first NODE rise comes START_DELAY plus
  // START_LAG of a period after EN.
  task automatic start;
    need_band();
    running = 1'b1;
    risen = 1'b0;
    t_update = $realtime;
    t_rise = $realtime;
    pending = 0.0;
    frequency = free_frequency();
    phase = 1.0 - (START_DELAY * 1e-12 * frequency + START_LAG);
    schedule();
  endtask

  task automatic stop;
    running = 1'b0;
    node = 1'b0;
    disable oscillate.wait_rise;
  endtask

  // The logic's first REF edge can raise EN for a moment before its reset reaches BAND, so
  // the ring starts only on a known band.
  always @(en or stall or band)
    if (en && !stall && !running && !$isunknown(band))
      start();
    else if ((!en || stall) && running)
      stop();

  // The stopped ring still reports the period it would run at, for the pulse generator.
  always @(vctrl or level or band or drift)
    if (running)
      retune();
    else if (free_frequency() > 0.0)
      period = 1e12 / free_frequency();

  // NODE RISES
  always begin : oscillate
    wait (running);
    begin : wait_rise
      #((t_next > $realtime) ? t_next - $realtime : 0.0);
    end
    if (running && $realtime >= t_next - 1e-3) begin
      node = 1'b1;
      node <= #(0.5e12 / frequency) 1'b0;
      risen = 1'b1;
      t_rise = $realtime;
      t_update = $realtime;
      frequency = free_frequency();
      phase = -pending * 1e-12 * frequency;
      pending = 0.0;
      schedule();
    end
  end

  // INJECTION
  // PULSE comes LEAD of a period before the injector's zero. The NODE rise nearest the zero,
  // at x from it as the free-running ring would place it, is moved to x + advance(x), and the
  // rises after it lead the free-running ones by correction(x). A rise that passed before
  // PULSE only has the rises after it moved. The reach scales with the period from its
  // 6 GHz value, as the tables do.
  always @(posedge pulse)
    if (running) begin : inject
      real zero, coming, passed, advance, correction, reach;
      if (!table_checked)
        check_tables();
      catch_up();
      zero = $realtime + LEAD * 1e12 / frequency;
      coming = $realtime + (1.0 - phase) / frequency * 1e12 - zero;
      passed = risen ? t_rise - zero : -1e12;
      if (-passed <= coming) begin
        injection(passed, advance, correction);
        error = passed;
        phase = phase + correction * 1e-12 * frequency;
      end else begin
        injection(coming, advance, correction);
        error = coming + advance;
        phase = phase - advance * 1e-12 * frequency;
        pending = -correction - advance;
      end
      reach = inj_reach_s * 1e12 * 6e9 / frequency;
      if (error > reach || error < -reach) begin
        reach_misses = reach_misses + 1;
        if (!tolerate_reach && reach_misses <= 3)
          $error("ring_osc: injection %.2f ps from the injector's zero, beyond its reach of %.2f ps",
                 error, reach);
      end
      schedule();
    end

endmodule
