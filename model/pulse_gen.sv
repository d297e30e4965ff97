// Injection pulse generator: PREF and the injection pulse from the rising REF edge.
`timescale 1ps / 1fs
module pulse_gen_model #(
  parameter real PREF_DELAY = 125.0,  // ps from REF to PREF, 126 ps on the transistors (tt)
  parameter real LEAD       = 0.25,   // period share from the pulse's rise to the zero, as in
                                      // ring_osc_model
  parameter real WIDTH      = 0.16    // pulse width, share of the ring period
) (
  input  logic ref_clk,
  input  logic en,
  input  logic inj,
  input  real  period,                // ring period, ps
  output logic pref,
  output logic pulse                  // rises LEAD of the period before the injector's zero
);

  real inj_zero_s    = 0.0;           // zero after PREF at 6 GHz, loaded by the loop top
  real inj_zero_4g_s = 0.0;           // and at 4 GHz

  real zero, opens;
  real t_zero = -1e12;                // injector's zero of this cycle, with or without INJ
  real late_by = 0.0;                 // ps that the pulse opens after its place

  initial begin
    pref  = 1'b0;
    pulse = 1'b0;
  end

  // ZERO AT THE RING FREQUENCY
  // Linear in frequency between the 4 and 6 GHz points, held beyond them.
  function automatic real zero_ps(input real period_ps);
    real w;
    w = (1e12 / period_ps - 4e9) / 2e9;
    w = (w < 0.0) ? 0.0 : (w > 1.0) ? 1.0 : w;
    return 1e12 * (inj_zero_4g_s + w * (inj_zero_s - inj_zero_4g_s));
  endfunction

  task automatic fire_pref;
    if (en)
      pref = 1'b1;
  endtask

  // EN and INJ are read at the pulse itself, after the logic has settled on the same edge.
  // The ring takes its zero from the pulse, so a pulse that cannot open early enough is an
  // error.
  task automatic fire_pulse;
    if (en && inj) begin
      if (late_by > 0.0)
        $error("pulse_gen: at a ring period of %.1f ps the pulse would open %.2f ps before REF",
               period, late_by);
      pulse = 1'b1;
      pulse <= #(WIDTH * period) 1'b0;
    end
  endtask

  // EDGE SEQUENCE
  // The pulse opens a quarter period before the zero, as on the transistors (41.9 ps at 6 GHz,
  // tt), so that the ring knows its injection before the edge that it moves.
  always @(posedge ref_clk) begin
    zero = zero_ps(period);
    t_zero = $realtime + PREF_DELAY + zero;
    opens = PREF_DELAY + zero - LEAD * period;
    late_by = (opens < 0.0) ? -opens : 0.0;
    if (opens < PREF_DELAY) begin
      #(opens + late_by);
      fire_pulse();
      #(PREF_DELAY - opens - late_by);
      fire_pref();
    end else begin
      #(PREF_DELAY);
      fire_pref();
      #(opens - PREF_DELAY);
      fire_pulse();
    end
  end

  always @(negedge ref_clk or negedge en)
    pref = 1'b0;

endmodule
