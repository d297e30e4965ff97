// Reset test: every output bit of girth_logic must be known during and after reset.
`timescale 1ns / 1ps
module tb_reset;

  localparam real REF_HALF_NS    = 2.0;     // 250 MHz
  localparam real DIVCLK_HALF_NS = 2.05;    // slightly slow ring, asynchronous to ref_clk
  localparam int  WIDTH          = 26;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       divclk = 1'b0;
  logic       phase_ok = 1'b0;
  logic       reg_wr = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [4:0] band;
  logic [2:0] nsel, icp;
  logic       fast, inj, track, preset, pd, en, div_rstn;
  logic [7:0] reg_rdata;

  girth_logic dut (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .divclk    (divclk),
    .phase_ok  (phase_ok),
    .band      (band),
    .nsel      (nsel),
    .icp       (icp),
    .fast      (fast),
    .inj       (inj),
    .track     (track),
    .preset    (preset),
    .pd        (pd),
    .en        (en),
    .div_rstn  (div_rstn),
    .reg_wr    (reg_wr),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata)
  );

  // CLOCKS
  logic divclk_run = 1'b0;
  logic phase_run = 1'b0;

  always #(REF_HALF_NS) ref_clk = ~ref_clk;

  always #(DIVCLK_HALF_NS) divclk = divclk_run ? ~divclk : 1'b0;

  always @(posedge ref_clk) phase_ok <= phase_run ? ~phase_ok : 1'b0;

  // UNKNOWN OUTPUT BITS
  logic [WIDTH-1:0] observed;
  logic [WIDTH-1:0] unknown = '0;
  logic             checking = 1'b0;
  int               samples = 0;

  assign observed = {band, nsel, icp, fast, inj, track, preset, pd, en, div_rstn, reg_rdata};

  function automatic string bit_name(input int index);
    if (index >= 21) return $sformatf("band[%0d]", index - 21);
    if (index >= 18) return $sformatf("nsel[%0d]", index - 18);
    if (index >= 15) return $sformatf("icp[%0d]", index - 15);
    case (index)
      14: return "fast";
      13: return "inj";
      12: return "track";
      11: return "preset";
      10: return "pd";
      9:  return "en";
      8:  return "div_rstn";
      default: return $sformatf("reg_rdata[%0d]", index);
    endcase
  endfunction

  // Sampled in the middle of every cycle and just after every edge.
  always @(negedge ref_clk or posedge ref_clk) begin
    if (checking) begin
      #0.5;
      for (int i = 0; i < WIDTH; i++)
        if (observed[i] !== 1'b0 && observed[i] !== 1'b1)
          unknown[i] = 1'b1;
      samples++;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic reset_round(input logic divclk_toggles);
    divclk_run = divclk_toggles;
    phase_run  = divclk_toggles;
    rst_n      = 1'b0;
    #0.2 checking = 1'b1;
    cycles(8);
    @(negedge ref_clk);
    #0.7 rst_n = 1'b1;

    // divclk and phase_ok held low after release, then running
    divclk_run = 1'b0;
    phase_run  = 1'b0;
    cycles(60);
    divclk_run = 1'b1;
    phase_run  = 1'b1;
    cycles(400);

    // every register read back, port otherwise idle
    for (int address = 0; address < 8; address++) begin
      @(negedge ref_clk);
      reg_addr = 3'(address);
      cycles(2);
    end
    @(negedge ref_clk);
    reg_addr = 3'd0;
    checking = 1'b0;
  endtask

  // Reset is asserted before the first clock edge, so a flop without reset stays unknown.
  initial begin
    if ($bits({band, nsel, icp, fast, inj, track, preset, pd, en, div_rstn, reg_rdata}) != WIDTH)
      $fatal(1, "observed width differs from the port list");
    #0.1 rst_n = 1'b0;
    reset_round(1'b0);
    reset_round(1'b1);

    if (samples == 0)
      $fatal(1, "no output samples taken");
    $display("x_outputs = %0d", $countones(unknown));
    for (int i = WIDTH - 1; i >= 0; i--)
      if (unknown[i])
        $display("unknown output %s", bit_name(i));
    $finish(0);
  end

endmodule
