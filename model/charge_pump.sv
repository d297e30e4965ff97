// Charge pump: measured UP and DN currents at the ratio's code, each pulse's charge from its law.
`timescale 1ps / 1fs
module charge_pump_model #(
  parameter real TAIL   = 100.0,      // ps after a pulse that carry the rest of its charge
  parameter int  POINTS = 7           // (width, charge) pairs of each law
) (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] icp,
  input  logic       fast,
  input  real        level,           // bias share of the settled current
  output real        current          // into CPOUT, A
);

  localparam int UP_LAW = 0, DN_LAW = 1, UP_FAST_LAW = 2, DN_FAST_LAW = 3;

  real icp_up [0:4];                  // loaded by the loop top, A at FAST low
  real icp_dn [0:4];
  real fast_gain = 4.0;
  real law [0:8*POINTS-1];            // UP, DN, UP at FAST, DN at FAST: width (s), charge (C)

  real gain, up_current, dn_current;
  real up_rise, dn_rise;
  real up_extra = 0.0, dn_extra = 0.0;  // A over TAIL after the pulse
  int  up_pulses = 0, dn_pulses = 0;
  int  up_done = 0, dn_done = 0;
  int  current_faults = 0;

  initial current = 0.0;

  // PULSE LAW
  // A pulse of width w carries (I/I0)*Q(w), Q linear between the measured points, on the line
  // through zero below the first and rising at I0 beyond the last, where I0 is the code 4
  // current at which the law was taken. The current flows at I while the switch is on, and
  // the rest of the law's charge follows within TAIL.
  function automatic real law_charge(input int which, input real width, input real reference);
    int  base;
    real w0, q0, w1, q1;
    base = 2 * POINTS * which;
    w0 = law[base];
    q0 = law[base + 1];
    if (width <= w0)
      return q0 * width / w0;
    for (int k = 1; k < POINTS; k++) begin
      w1 = law[base + 2 * k];
      q1 = law[base + 2 * k + 1];
      if (width <= w1)
        return q0 + (q1 - q0) * (width - w0) / (w1 - w0);
      w0 = w1;
      q0 = q1;
    end
    return q0 + reference * (width - w0);
  endfunction

  function automatic bit law_ok(input int which);
    int base;
    base = 2 * POINTS * which;
    if (!(law[base] > 0.0 && law[base + 1] > 0.0))
      return 1'b0;
    for (int k = 2; k < 2 * POINTS; k += 2)
      if (!(law[base + k] > law[base + k - 2] && law[base + k + 1] > law[base + k - 1]))
        return 1'b0;
    return 1'b1;
  endfunction

  // Rest of a pulse's charge beyond current*width, as a current over TAIL
  function automatic real extra(input int which, input real width, input real current_now,
                                input real reference);
    if (current_now == 0.0 || reference <= 0.0 || width <= 0.0 || !law_ok(which))
      return 0.0;
    return (current_now / reference * law_charge(which, width, reference) - current_now * width)
           / (TAIL * 1e-12);
  endfunction

  // CURRENTS
  always @(up or dn or icp or fast or level or up_extra or dn_extra) begin
    if (up || dn)
      assert (icp <= 3'd4 && icp_up[icp] > 0.0 && icp_dn[icp] > 0.0 && fast_gain > 0.0
              && law_ok(UP_LAW) && law_ok(DN_LAW) && law_ok(UP_FAST_LAW) && law_ok(DN_FAST_LAW))
      else begin
        current_faults = current_faults + 1;
        if (current_faults <= 3)
          $error("charge_pump: no positive current or pulse law at code %0d", icp);
      end
    gain       = level * (fast ? fast_gain : 1.0);
    up_current = (icp > 3'd4) ? 0.0 : gain * icp_up[icp];
    dn_current = (icp > 3'd4) ? 0.0 : gain * icp_dn[icp];
    current    = (up ? up_current : 0.0) - (dn ? dn_current : 0.0) + up_extra - dn_extra;
  end

  // PULSES
  always @(posedge up)
    up_rise = $realtime;

  always @(posedge dn)
    dn_rise = $realtime;

  always @(negedge up) begin
    up_pulses = up_pulses + 1;
    up_extra = extra(fast ? UP_FAST_LAW : UP_LAW, ($realtime - up_rise) * 1e-12, up_current,
                     icp_up[4] * (fast ? fast_gain : 1.0));
    up_done <= #(TAIL) up_pulses;
  end

  always @(negedge dn) begin
    dn_pulses = dn_pulses + 1;
    dn_extra = extra(fast ? DN_FAST_LAW : DN_LAW, ($realtime - dn_rise) * 1e-12, dn_current,
                     icp_dn[4] * (fast ? fast_gain : 1.0));
    dn_done <= #(TAIL) dn_pulses;
  end

  always @(up_done)
    if (up_done == up_pulses)
      up_extra = 0.0;

  always @(dn_done)
    if (dn_done == dn_pulses)
      dn_extra = 0.0;

endmodule
