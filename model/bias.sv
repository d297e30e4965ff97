// Bias cell: share of its settled currents after PD falls, and the preset voltage.
`timescale 1ps / 1fs
module bias_model (
  input  logic pd,
  output real  level,   // share of the settled ring and pump currents
  output real  vpre
);

  localparam real SETTLED = 0.0006;   // error at bias_restart_s

  real restart_s = 12e-9;             // loaded by the loop top
  real settled_vpre = 0.0;            // V, loaded by the loop top
  real tau, start;

  initial begin
    level = 0.0;
    vpre  = 0.0;
  end

  // RESTART
  // The currents return as 1 - exp(-t/tau), with tau set so that the error is SETTLED at
  // bias_restart_s. The level is held piecewise constant, each step at its midpoint value.
  always @(negedge pd) begin : restart
    tau   = restart_s * 1e12 / $ln(1.0 / SETTLED);
    start = $realtime;
    while ($realtime - start < 16.0 * tau) begin
      level = 1.0 - $exp(-($realtime - start + tau / 16.0) / tau);
      vpre  = settled_vpre * level;
      #(tau / 8.0);
    end
    level = 1.0;
    vpre  = settled_vpre;
  end

  // POWER DOWN
  always @(posedge pd) begin
    disable restart;
    level = 0.0;
    vpre  = 0.0;
  end

endmodule
