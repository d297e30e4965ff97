// Phase sampler: whether the windowed NODE rise fell within a quarter ring period of PREF.
`timescale 1ps / 1fs
module phase_sampler_model (
  input  logic ref_clk,
  input  logic pref,
  input  logic node,
  input  logic win,
  input  real  period,                // ring period, ps
  output logic phase_ok
);

  wire node_win = node & win;

  real t_pref, t_node, t_check;

  initial begin
    phase_ok = 1'b0;
    t_pref = -1e12;
    t_node = -1e12;
    t_check = -1e12;
  end

  always @(posedge pref)
    t_pref = $realtime;

  always @(posedge node_win)
    t_node = $realtime;

  // Decided half a reference cycle after REF, so the value is steady at the next rising edge.
  always @(negedge ref_clk) begin
    phase_ok = t_pref > t_check && t_node > t_check
            && t_node - t_pref < period / 4.0 && t_pref - t_node < period / 4.0;
    t_check = $realtime;
  end

endmodule
