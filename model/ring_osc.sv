// Injection-locked ring with its band bank: NODE rises from the band table and the injector.
`timescale 1ps / 1fs
module ring_osc_model #(
  parameter real START_DELAY = 25.0,  // ps, first NODE rise after EN, as PREF after REF
  parameter real START_LAG   = 1.0 / 6.0  // and then one stage delay late
) (
  input  logic       en,
  input  logic [4:0] band,
  input  real        vctrl,
  input  real        level,           // bias share of the settled starving current
  input  logic       pulse,           // rises at the injector's zero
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

  real band_f [0:95];                 // loaded by the loop top, Hz at 0.20, 0.325, 0.45 V
  real beta_late = 0.3, beta_early = 0.3, beta_late_4g = 0.3, beta_early_4g = 0.3;
  real inj_reach_s = 40e-12;          // at 6 GHz

  logic running;
  logic risen;                        // a NODE rise since the ring started
  real  phase;                        // cycles since the last rise, at t_update
  real  frequency;                    // Hz since t_update
  real  t_update, t_rise, t_next;
  real  error;                        // timing error of the last injection, ps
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

  // Injection strength, linear in frequency between the 4 and 6 GHz fits, held beyond them.
  function automatic real beta(input logic late);
    real w;
    w = (frequency - 4e9) / 2e9;
    w = (w < 0.0) ? 0.0 : (w > 1.0) ? 1.0 : w;
    return late ? beta_late_4g + w * (beta_late - beta_late_4g)
                : beta_early_4g + w * (beta_early - beta_early_4g);
  endfunction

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
    catch_up();
    frequency = free_frequency();
    schedule();
  endtask

  // START AND STOP
  // The stopped ring holds node A high and NODE low. EN is taken from the REF edge like PREF,
  // and node A falls one stage delay later, so the first NODE rise comes START_DELAY plus
  // START_LAG of a period after EN.
  task automatic start;
    running = 1'b1;
    risen = 1'b0;
    t_update = $realtime;
    t_rise = $realtime;
    frequency = free_frequency();
    phase = 1.0 - (START_DELAY * 1e-12 * frequency + START_LAG);
    schedule();
  endtask

  task automatic stop;
    running = 1'b0;
    node = 1'b0;
    disable oscillate.wait_rise;
  endtask

  always @(en or stall)
    if (en && !stall && !running)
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
      phase = 0.0;
      frequency = free_frequency();
      schedule();
    end
  end

  // INJECTION
  // The nearest NODE rise to the injector's zero is moved by beta times its timing error: a
  // late rise, still to come, is pulled in itself, while an early rise has passed and the
  // rises after it are pushed out. The reach scales with the period from its 6 GHz value,
  // as the pulse and the node slopes do, and beyond it the correction is held at its edge.
  always @(posedge pulse)
    if (running) begin : inject
      real late, early, shift, reach;
      catch_up();
      late  = (1.0 - phase) / frequency * 1e12;
      early = risen ? t_rise - $realtime : -1e12;
      error = (-early <= late) ? early : late;
      reach = inj_reach_s * 1e12 * 6e9 / frequency;
      if (error > reach || error < -reach) begin
        reach_misses = reach_misses + 1;
        if (!tolerate_reach && reach_misses <= 3)
          $error("ring_osc: injection %.2f ps from the injector's zero, beyond its reach of %.2f ps",
                 error, reach);
        shift = beta(error > 0.0) * (error > 0.0 ? reach : -reach);
      end else begin
        shift = beta(error > 0.0) * error;
      end
      phase = phase + shift * 1e-12 * frequency;
      schedule();
    end

endmodule
