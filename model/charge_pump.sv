// Charge pump: measured UP and DN currents at the ratio's code.
`timescale 1ps / 1fs
module charge_pump_model (
  input  logic       up,
  input  logic       dn,
  input  logic [2:0] icp,
  input  logic       fast,
  input  real        level,           // bias share of the settled current
  output real        current          // into CPOUT, A
);

  real icp_up [0:4];                  // loaded by the loop top, A at FAST low
  real icp_dn [0:4];
  real fast_gain = 4.0;

  real gain;
  int  current_faults = 0;

  initial current = 0.0;

  always @(up or dn or icp or fast or level) begin
    if (up || dn)
      assert (icp <= 3'd4 && icp_up[icp] > 0.0 && icp_dn[icp] > 0.0 && fast_gain > 0.0)
      else begin
        current_faults = current_faults + 1;
        if (current_faults <= 3)
          $error("charge_pump: no positive current at code %0d", icp);
      end
    gain    = level * (fast ? fast_gain : 1.0);
    current = (icp > 3'd4) ? 0.0 : gain * ((up ? icp_up[icp] : 0.0) - (dn ? icp_dn[icp] : 0.0));
  end

endmodule
