// Loop model held at a band and VCTRL with injection on, then a phase step of the reference.
`timescale 1ps / 1fs
module loop_step;

  // SETTINGS
  int  ratio = 24, band_code = 0, vctrl_uv = 325000, cycles = 40, settle = 64;
  longint step_fs = 0;
  real tref, step;

  // CONTROLS
  logic       ref_clk = 1'b0;
  logic [4:0] band = 5'd0;
  logic [2:0] code = 3'd4;
  logic       inj = 1'b0, track = 1'b0, pd = 1'b1, en = 1'b0, div_rstn = 1'b0;
  logic       divclk, phase_ok;

  girth_loop loop (
    .ref_clk        (ref_clk),
    .band           (band),
    .nsel           (code),
    .icp            (code),
    .fast           (1'b0),
    .inj            (inj),
    .track          (track),
    .preset         (1'b0),
    .pd             (pd),
    .en             (en),
    .div_rstn       (div_rstn),
    .divclk         (divclk),
    .phase_ok       (phase_ok),
    .stall          (1'b0),
    .drift          (0.0),
    .tolerate_reach (1'b0)
  );

  // REFERENCE
  // Rising edge step_edge comes later by step, and so does every edge after it.
  int  edges = 0;
  int  step_edge = -1;

  initial begin
    wait (loop.loaded);
    tref = 1e12 / loop.fref;
    #(tref / 2.0);
    forever begin
      ref_clk = 1'b1;
      edges = edges + 1;
      #(tref / 2.0) ref_clk = 1'b0;
      #(tref / 2.0 + (edges + 1 == step_edge ? step : 0.0));
    end
  end

  // RUN
  initial begin
    real sum;

    void'($value$plusargs("ratio=%d", ratio));
    void'($value$plusargs("band=%d", band_code));
    void'($value$plusargs("vctrl_uv=%d", vctrl_uv));
    void'($value$plusargs("step_fs=%d", step_fs));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("settle=%d", settle));
    if (ratio < 16 || ratio > 24 || ratio % 2 != 0)
      $fatal(1, "loop_step: ratio %0d is not one of 16 to 24, even", ratio);
    if (settle < 16)
      $fatal(1, "loop_step: settle of %0d cycles is too short", settle);
    step = step_fs * 1e-3;

    wait (loop.loaded);
    band = 5'(band_code);
    code = 3'(ratio / 2 - 8);
    loop.restart(vctrl_uv * 1e-6);

    // Bias settled, then ring, injection and counter together on one REF edge
    #1 pd = 1'b0;
    repeat (25) @(posedge ref_clk);
    en <= 1'b1;
    inj <= 1'b1;
    div_rstn <= 1'b1;
    repeat (4) @(posedge ref_clk);
    track <= 1'b1;

    // Settled error over the last eight cycles before the step
    sum = 0.0;
    for (int k = 1; k <= settle; k++) begin
      @(negedge ref_clk);
      #1;
      if (!loop.edge_valid)
        $fatal(1, "loop_step: no windowed NODE rise in a settling cycle");
      if (k > settle - 8)
        sum = sum + loop.edge_error;
    end
    $display("settled_s = %.6e", sum / 8.0 * 1e-12);

    // The cycle after this one is the first that the step delays
    step_edge = edges + 2;
    @(negedge ref_clk);
    for (int k = 1; k <= cycles; k++) begin
      @(negedge ref_clk);
      #1;
      if (!loop.edge_valid)
        $fatal(1, "loop_step: no windowed NODE rise in cycle %0d after the step", k);
      $display("response %0d = %.6e", k, loop.edge_error * 1e-12);
    end
    if (loop.faults() != 0)
      $fatal(1, "loop_step: %0d model assertion failures", loop.faults());
    $display("done");
    $finish;
  end

endmodule
