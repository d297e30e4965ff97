// Charge of single pump pulses from the model's charge pump, read from a file of pulses.
`timescale 1ps / 1fs
module pulse_law_bench;

  logic       up = 1'b0, dn = 1'b0, fast = 1'b0;
  logic [2:0] icp = 3'd4;
  real        level = 1.0;
  real        current;

  charge_pump_model pump (
    .up      (up),
    .dn      (dn),
    .icp     (icp),
    .fast    (fast),
    .level   (level),
    .current (current)
  );

  // CHARGE INTO CPOUT
  real charge = 0.0, held = 0.0, t_last = 0.0;

  always @(current) begin
    charge = charge + held * ($realtime - t_last) * 1e-12;
    held = current;
    t_last = $realtime;
  end

  // PULSES
  // The file holds icp_up (5), icp_dn (5), fast_gain and the 56 law values, then one line a
  // pulse: u or d, FAST, ICP code, bias level and width (ps). Each pulse starts 1 ns after the
  // last one and its charge is read 1 ns after it ends.
  initial begin
    string path, state;
    int    fd, fast_level, code;
    real   value, width;

    if (!$value$plusargs("pulses=%s", path))
      $fatal(1, "pulse_law_bench: no +pulses=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "pulse_law_bench: cannot open %s", path);
    for (int k = 0; k < 67; k++) begin
      if ($fscanf(fd, "%g", value) != 1)
        $fatal(1, "pulse_law_bench: value %0d of the pump is missing", k + 1);
      if (k < 5)
        pump.icp_up[k] = value;
      else if (k < 10)
        pump.icp_dn[k - 5] = value;
      else if (k == 10)
        pump.fast_gain = value;
      else
        pump.law[k - 11] = value;
    end
    #1000;
    while ($fscanf(fd, "%s %d %d %g %g", state, fast_level, code, value, width) == 5) begin
      fast = fast_level[0];
      icp = 3'(code);
      level = value;
      #1000;
      charge = 0.0;
      t_last = $realtime;
      if (state == "u") up = 1'b1;
      else dn = 1'b1;
      #(width);
      up = 1'b0;
      dn = 1'b0;
      #1000;
      charge = charge + held * ($realtime - t_last) * 1e-12;
      t_last = $realtime;
      $display("charge = %.9e", charge);
    end
    $display("faults = %0d", pump.current_faults);
    $display("done");
    $finish;
  end

endmodule
