// Injection pulse generator: PREF and the injection pulse from the rising REF edge.
`timescale 1ps / 1fs
module pulse_gen_model #(
  parameter real PREF_DELAY = 25.0,   // ps from REF to PREF
  parameter real WIDTH      = 0.16    // pulse width, share of the ring period
) (
  input  logic ref_clk,
  input  logic en,
  input  logic inj,
  input  real  period,                // ring period, ps
  output logic pref,
  output logic pulse                  // rises at the injector's zero
);

  real inj_zero_s    = 0.0;           // zero after PREF at 6 GHz, loaded by the loop top
  real inj_zero_4g_s = 0.0;           // and at 4 GHz

  real zero;
  real t_zero = -1e12;                // injector's zero of this cycle, with or without INJ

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
  task automatic fire_pulse;
    if (en && inj) begin
      pulse = 1'b1;
      pulse <= #(WIDTH * period) 1'b0;
    end
  endtask

  // EDGE SEQUENCE
  always @(posedge ref_clk) begin
    zero = zero_ps(period);
    t_zero = $realtime + PREF_DELAY + zero;
    if (zero < 0.0) begin
      #(PREF_DELAY + zero);
      fire_pulse();
      #(-zero);
      fire_pref();
    end else begin
      #(PREF_DELAY);
      fire_pref();
      #(zero);
      fire_pulse();
    end
  end

  always @(negedge ref_clk or negedge en)
    pref = 1'b0;

endmodule
