// Real-number loop of the analog blocks around the logic, with its parameters from a file.
`timescale 1ps / 1fs
module girth_loop (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [2:0] nsel,
  input  logic [2:0] icp,
  input  logic       fast,
  input  logic       inj,
  input  logic       track,
  input  logic       preset,
  input  logic       pd,
  input  logic       en,
  input  logic       div_rstn,
  output logic       divclk,
  output logic       phase_ok,
  input  logic       stall,           // fault: ring stopped
  input  real        drift,           // fault: relative shift of the ring frequency
  input  logic       tolerate_reach   // injections beyond reach expected by the bench
);

  localparam real LOCK_ERROR = 10.0;  // ps, output within this of PREF
  localparam int  LOCK_RUN   = 32;    // cycles, for the blocks' in-lock checks

  // BLOCKS
  logic pref, pulse, node, win, up, dn;
  real  period, level, vpre, current, vctrl, vc1;
  logic in_lock;

  bias_model bias (
    .pd    (pd),
    .level (level),
    .vpre  (vpre)
  );

  pulse_gen_model pulse_gen (
    .ref_clk (ref_clk),
    .en      (en),
    .inj     (inj),
    .period  (period),
    .pref    (pref),
    .pulse   (pulse)
  );

  ring_osc_model ring (
    .en             (en),
    .band           (band),
    .vctrl          (vctrl),
    .level          (level),
    .pulse          (pulse),
    .stall          (stall),
    .drift          (drift),
    .tolerate_reach (tolerate_reach),
    .node           (node),
    .period         (period)
  );

  counter_model counter (
    .node   (node),
    .nsel   (nsel),
    .rstn   (div_rstn),
    .win    (win),
    .divclk (divclk)
  );

  pfd_model pfd (
    .pref    (pref),
    .node    (node),
    .win     (win),
    .en      (en),
    .in_lock (in_lock),
    .up      (up),
    .dn      (dn)
  );

  charge_pump_model pump (
    .up      (up),
    .dn      (dn),
    .icp     (icp),
    .fast    (fast),
    .level   (level),
    .current (current)
  );

  loop_filter_model filter (
    .current (current),
    .track   (track),
    .preset  (preset),
    .vpre    (vpre),
    .in_lock (in_lock),
    .vctrl   (vctrl),
    .vc1     (vc1)
  );

  phase_sampler_model sampler (
    .ref_clk  (ref_clk),
    .pref     (pref),
    .node     (node),
    .win      (win),
    .period   (period),
    .phase_ok (phase_ok)
  );

  // PARAMETERS
  string corner;
  real   temp, vdd, preset_voltage, fref;
  real   band_f [0:95];
  real   icp_up [0:4], icp_dn [0:4];
  real   r1, c1, c2, fast_gain, leak_a, bias_restart_s;
  real   beta_late, beta_early, beta_late_4g, beta_early_4g;
  real   inj_reach_s, inj_zero_s, inj_zero_4g_s;
  real   inj_free [0:1][0:31], inj_error [0:1][0:31], inj_correction [0:1][0:31];  // 4, 6 GHz
  real   pulse_law [0:55];            // UP, DN, UP at FAST, DN at FAST: 7 (width, charge) pairs
  logic  loaded = 1'b0;

  localparam int KEYS = 31;
  string key_names [KEYS] = '{"corner", "temp", "vdd", "vpre", "fref", "r1", "c1", "c2",
                              "band_f", "icp_up", "icp_dn", "fast_gain", "beta_late",
                              "beta_early", "beta_late_4g", "beta_early_4g", "inj_reach_s",
                              "inj_zero_s", "inj_zero_4g_s", "leak_a", "bias_restart_s",
                              "pulse_up", "pulse_dn", "pulse_up_fast", "pulse_dn_fast",
                              "inj_free_s", "inj_error_s", "inj_correction_s", "inj_free_4g_s",
                              "inj_error_4g_s", "inj_correction_4g_s"};
  bit    key_seen [KEYS];

  localparam int LAWS = 4;
  string law_names [LAWS] = '{"pulse_up", "pulse_dn", "pulse_up_fast", "pulse_dn_fast"};

  function automatic int law_index(input string key);
    for (int k = 0; k < LAWS; k++)
      if (law_names[k] == key)
        return k;
    return -1;
  endfunction

  // Injection tables, 32 points each: set 1 at 6 GHz and set 0 at 4 GHz
  localparam int TABLES = 6;
  string table_names [TABLES] = '{"inj_free_4g_s", "inj_error_4g_s", "inj_correction_4g_s",
                                  "inj_free_s", "inj_error_s", "inj_correction_s"};

  function automatic int table_index(input string key);
    for (int k = 0; k < TABLES; k++)
      if (table_names[k] == key)
        return k;
    return -1;
  endfunction

  function automatic int key_index(input string key);
    for (int k = 0; k < KEYS; k++)
      if (key_names[k] == key)
        return k;
    return -1;
  endfunction

  real values [0:95];

  task automatic read_values(input int fd, input string key, input int count);
    for (int k = 0; k < count; k++)
      if ($fscanf(fd, "%g", values[k]) != 1)
        $fatal(1, "girth_loop: value %0d of %s is missing or not a number", k + 1, key);
  endtask

  // Lines are `key value...`; a line that starts with # is a comment.
  task automatic load(input string path);
    int    fd, index;
    string key, rest;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "girth_loop: cannot open the parameter file %s", path);
    while ($fscanf(fd, "%s", key) == 1) begin
      if (key.substr(0, 0) == "#") begin
        void'($fgets(rest, fd));
        continue;
      end
      index = key_index(key);
      if (index < 0)
        $fatal(1, "girth_loop: unknown parameter %s in %s", key, path);
      if (key_seen[index])
        $fatal(1, "girth_loop: parameter %s given twice in %s", key, path);
      key_seen[index] = 1'b1;
      if (key == "corner") begin
        if ($fscanf(fd, "%s", corner) != 1)
          $fatal(1, "girth_loop: corner has no value");
      end else if (key == "band_f") begin
        read_values(fd, key, 96);
        for (int k = 0; k < 96; k++) band_f[k] = values[k];
      end else if (table_index(key) >= 0) begin
        read_values(fd, key, 32);
        for (int k = 0; k < 32; k++)
          case (table_index(key) % 3)
            0: inj_free[table_index(key) / 3][k] = values[k];
            1: inj_error[table_index(key) / 3][k] = values[k];
            2: inj_correction[table_index(key) / 3][k] = values[k];
          endcase
      end else if (law_index(key) >= 0) begin
        read_values(fd, key, 14);
        for (int k = 0; k < 14; k++) pulse_law[14 * law_index(key) + k] = values[k];
      end else if (key == "icp_up" || key == "icp_dn") begin
        read_values(fd, key, 5);
        for (int k = 0; k < 5; k++)
          if (key == "icp_up") icp_up[k] = values[k];
          else icp_dn[k] = values[k];
      end else begin
        read_values(fd, key, 1);
        if (key == "temp")                temp = values[0];
        else if (key == "vdd")            vdd = values[0];
        else if (key == "vpre")           preset_voltage = values[0];
        else if (key == "fref")           fref = values[0];
        else if (key == "r1")             r1 = values[0];
        else if (key == "c1")             c1 = values[0];
        else if (key == "c2")             c2 = values[0];
        else if (key == "fast_gain")      fast_gain = values[0];
        else if (key == "beta_late")      beta_late = values[0];
        else if (key == "beta_early")     beta_early = values[0];
        else if (key == "beta_late_4g")   beta_late_4g = values[0];
        else if (key == "beta_early_4g")  beta_early_4g = values[0];
        else if (key == "inj_reach_s")    inj_reach_s = values[0];
        else if (key == "inj_zero_s")     inj_zero_s = values[0];
        else if (key == "inj_zero_4g_s")  inj_zero_4g_s = values[0];
        else if (key == "leak_a")         leak_a = values[0];
        else                              bias_restart_s = values[0];
      end
    end
    if (!$feof(fd))
      $fatal(1, "girth_loop: unreadable text after the last parameter in %s", path);
    $fclose(fd);
    for (int k = 0; k < KEYS; k++)
      if (!key_seen[k])
        $fatal(1, "girth_loop: parameter %s missing from %s", key_names[k], path);
  endtask

  // The blocks take their values before any clock edge reaches them.
  task automatic distribute;
    for (int k = 0; k < 96; k++)
      ring.band_f[k] = band_f[k];
    for (int set = 0; set < 2; set++)
      for (int k = 0; k < 32; k++) begin
        ring.inj_free[set][k] = inj_free[set][k];
        ring.inj_error[set][k] = inj_error[set][k];
        ring.inj_correction[set][k] = inj_correction[set][k];
      end
    ring.inj_reach_s = inj_reach_s;
    pulse_gen.inj_zero_s = inj_zero_s;
    pulse_gen.inj_zero_4g_s = inj_zero_4g_s;
    for (int k = 0; k < 5; k++) begin
      pump.icp_up[k] = icp_up[k];
      pump.icp_dn[k] = icp_dn[k];
    end
    pump.fast_gain = fast_gain;
    for (int k = 0; k < 56; k++)
      pump.law[k] = pulse_law[k];
    filter.r1 = r1;
    filter.c1 = c1;
    filter.c2 = c2;
    filter.leak_a = leak_a;
    filter.vdd = vdd;
    bias.restart_s = bias_restart_s;
    bias.settled_vpre = preset_voltage;
  endtask

  initial begin : read_parameters
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "girth_loop: no parameter file, give +params=FILE");
    load(path);
    distribute();
    loaded = 1'b1;
  end

  // OUTPUT EDGE
  // Once a reference cycle, half a cycle after REF: the windowed NODE rise against PREF, and
  // against the injector's zero, which is the ideal injected edge.
  wire node_win = node & win;
  real t_pref, t_node, t_check;
  real edge_error;                    // ps against PREF, positive for a late NODE
  real output_error;                  // ps against the injector's zero
  logic edge_valid;
  int  good_run;

  initial begin
    t_pref = -1e12;
    t_node = -1e12;
    t_check = -1e12;
    edge_error = 0.0;
    output_error = 0.0;
    edge_valid = 1'b0;
    good_run = 0;
    in_lock = 1'b0;
  end

  always @(posedge pref)
    t_pref = $realtime;

  always @(posedge node_win)
    t_node = $realtime;

  always @(negedge ref_clk) begin
    edge_valid = t_pref > t_check && t_node > t_check;
    edge_error = edge_valid ? t_node - t_pref : 0.0;
    output_error = edge_valid ? t_node - pulse_gen.t_zero : 0.0;
    t_check = $realtime;
    if (edge_valid && inj && track && output_error <= LOCK_ERROR && output_error >= -LOCK_ERROR)
      good_run = good_run + 1;
    else
      good_run = 0;
    in_lock = good_run >= LOCK_RUN;
  end

  // CHECK COUNTS
  function automatic int faults();
    return pfd.edge_faults + pump.current_faults + filter.window_faults
         + (tolerate_reach ? 0 : ring.reach_misses);
  endfunction

  // Resets the model between bench cases: C1 and VCTRL discharged, fault counts cleared.
  task automatic restart(input real v);
    filter.start_at(v);
    pfd.edge_faults = 0;
    pump.current_faults = 0;
    filter.window_faults = 0;
    ring.reach_misses = 0;
    good_run = 0;
    in_lock = 1'b0;
  endtask

endmodule
