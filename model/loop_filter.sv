// Loop filter: R1 in series with C1, C2 shunt, hold switch and preset switches.
`timescale 1ps / 1fs
module loop_filter_model #(
  parameter real TAU_VCTRL = 20e3,    // ps, preset of VCTRL (five time constants in 0.1 us)
  parameter real TAU_C1    = 240e3,   // ps, preset of C1 (five time constants in 1.2 us)
  parameter real TICK       = 100.0,  // ps, output refresh while the pump or preset acts
  parameter real SLOW_TICK  = 1e3,    // ps, while R1 relaxes between pump pulses
  parameter real HOLD_TICK  = 10e3    // ps, while held
) (
  input  real  current,               // pump current into CPOUT, A
  input  logic track,                 // hold switch closed
  input  logic preset,
  input  real  vpre,
  input  logic in_lock,               // loop tracking in lock, for the window check
  output real  vctrl,
  output real  vc1
);

  localparam real WINDOW_LOW  = 0.20;
  localparam real WINDOW_HIGH = 0.45;

  real r1 = 11e3, c1 = 70e-12, c2 = 5e-12;   // loaded by the loop top
  real leak_a = 0.0;
  real vdd = 0.7;

  real v2, v1;                        // VCTRL and the C1 node
  real t_last;
  real current_held, vpre_held;
  logic track_held, preset_held;
  int window_faults = 0;

  initial begin
    v2 = 0.0;
    v1 = 0.0;
    vctrl = 0.0;
    vc1 = 0.0;
    t_last = 0.0;
    current_held = 0.0;
    vpre_held = 0.0;
    track_held = 1'b0;
    preset_held = 1'b0;
  end

  // STATE OVER ONE INTERVAL
  // The pump current is constant over an interval, so the RC network is solved exactly: the
  // charge on C1 and C2 grows by I*dt, and the voltage across R1 relaxes with
  // tau = R1*C1*C2/(C1 + C2) towards I*R1*C1/(C1 + C2).
  task automatic advance;
    real dt, tau, total, charge, across, settled, input_current;
    dt = ($realtime - t_last) * 1e-12;
    if (dt > 0.0) begin
      if (preset_held) begin
        v2 = vpre_held + (v2 - vpre_held) * $exp(-dt * 1e12 / TAU_VCTRL);
        v1 = vpre_held + (v1 - vpre_held) * $exp(-dt * 1e12 / TAU_C1);
      end else begin
        input_current = track_held ? current_held : -leak_a;
        total   = c1 + c2;
        tau     = r1 * c1 * c2 / total;
        charge  = c1 * v1 + c2 * v2 + input_current * dt;
        settled = input_current * r1 * c1 / total;
        across  = settled + (v2 - v1 - settled) * $exp(-dt / tau);
        v1 = (charge - c2 * across) / total;
        v2 = v1 + across;
      end
      v2 = (v2 < 0.0) ? 0.0 : (v2 > vdd) ? vdd : v2;
      v1 = (v1 < 0.0) ? 0.0 : (v1 > vdd) ? vdd : v1;
    end
    t_last = $realtime;
    vctrl = v2;
    vc1 = v1;
  endtask

  // Start both nodes at one voltage, as a preset that has settled.
  task automatic start_at(input real v);
    v2 = v;
    v1 = v;
    t_last = $realtime;
    vctrl = v2;
    vc1 = v1;
  endtask

  // INPUT CHANGES
  always @(current or track or preset or vpre) begin
    advance();
    current_held = current;
    track_held = track;
    preset_held = preset;
    vpre_held = vpre;
  end

  // REFRESH
  // R1 relaxes with R1*C1*C2/(C1 + C2), about 50 ns, so a slower refresh serves between
  // pump pulses. A pulse itself refreshes the output at both its edges.
  always begin
    #(preset_held || (track_held && current_held != 0.0) ? TICK
      : track_held ? SLOW_TICK : HOLD_TICK);
    advance();
  end

  // WINDOW WHILE TRACKING IN LOCK
  always @(vctrl)
    if (in_lock && track) begin
      assert (vctrl >= WINDOW_LOW && vctrl <= WINDOW_HIGH) else begin
        window_faults = window_faults + 1;
        if (window_faults <= 3)
          $error("loop_filter: VCTRL %.4f V outside its window in lock", vctrl);
      end
    end

endmodule
