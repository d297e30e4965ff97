// Logic of the girth-lock clock multiplier.
`timescale 1ns / 1ps
module girth_logic #(
  parameter int FINE_REACH_PERCENT = 4,
  parameter int END_REACH_PERCENT  = 12
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       divclk,
  input  logic       phase_ok,
  output logic [4:0] band,
  output logic [2:0] nsel,
  output logic [2:0] icp,
  output logic       fast,
  output logic       inj,
  output logic       track,
  output logic       preset,
  output logic       pd,
  output logic       en,
  output logic       div_rstn,
  input  logic       reg_wr,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata
);

  logic       ref_rst_n, div_rst_n;
  logic [3:0] divclk_gray;
  logic [3:0] edges;
  logic       stopped, rate_ok;
  logic       standby_req, band_override, inj_override_en, inj_override, restart;
  logic [2:0] ratio_code;
  logic [4:0] band_ovr, search_band;
  logic       search_start, search_abort, search_done, search_fail;
  logic [3:0] state;
  logic       lock, loss, cal_fail, in_standby;

  // RESETS
  // The DIVCLK domain is cleared by div_rstn, which the reference reset clears in turn, so
  // it holds a known count even when DIVCLK does not toggle.
  girth_resetsync reference_reset (
    .clk    (ref_clk),
    .arst_n (rst_n),
    .rst_n  (ref_rst_n)
  );

  girth_resetsync divider_reset (
    .clk    (divclk),
    .arst_n (div_rstn),
    .rst_n  (div_rst_n)
  );

  // DIVCLK COUNT
  girth_divcount divider_count (
    .divclk (divclk),
    .rst_n  (div_rst_n),
    .gray   (divclk_gray)
  );

  girth_divmon divider_monitor (
    .clk     (ref_clk),
    .rst_n   (ref_rst_n),
    .gray    (divclk_gray),
    .edges   (edges),
    .stopped (stopped),
    .rate_ok (rate_ok)
  );

  // REGISTERS
  girth_regs registers (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .reg_wr          (reg_wr),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .lock            (lock),
    .loss            (loss),
    .cal_fail        (cal_fail),
    .in_standby      (in_standby),
    .band            (band),
    .state           (state),
    .standby_req     (standby_req),
    .band_override   (band_override),
    .inj_override_en (inj_override_en),
    .inj_override    (inj_override),
    .ratio_code      (ratio_code),
    .band_ovr        (band_ovr),
    .restart         (restart)
  );

  // BAND SEARCH
  girth_bandsearch #(
    .FINE_REACH_PERCENT (FINE_REACH_PERCENT),
    .END_REACH_PERCENT  (END_REACH_PERCENT)
  ) band_search (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .start (search_start),
    .abort (search_abort),
    .edges (edges),
    .band  (search_band),
    .done  (search_done),
    .fail  (search_fail)
  );

  // SEQUENCER
  girth_seq sequencer (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .standby_req     (standby_req),
    .band_override   (band_override),
    .inj_override_en (inj_override_en),
    .inj_override    (inj_override),
    .restart         (restart),
    .phase_ok        (phase_ok),
    .stopped         (stopped),
    .rate_ok         (rate_ok),
    .search_done     (search_done),
    .search_fail     (search_fail),
    .search_start    (search_start),
    .search_abort    (search_abort),
    .state           (state),
    .lock            (lock),
    .cal_fail        (cal_fail),
    .in_standby      (in_standby),
    .loss            (loss),
    .inj             (inj),
    .en              (en),
    .pd              (pd),
    .div_rstn        (div_rstn),
    .track           (track),
    .preset          (preset),
    .fast            (fast)
  );

  // CODES TO THE ANALOG BLOCKS
  assign band = band_override ? band_ovr : search_band;
  assign nsel = ratio_code;
  assign icp  = ratio_code;

endmodule
