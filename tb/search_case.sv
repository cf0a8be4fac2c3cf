`timescale 1ns/1ps
// One calibration search around the channel model, with its scoreboard and the f0 check.
module search_case ();

  localparam real PI = 3.141592653589793;
  localparam real TONE_HZ = 1000.0;
  localparam real FIRST_RISE_NS = 15625.0;  // first falling clk edge of the shell
  localparam real SHUNT_OHM = 10e-3;
  localparam real F0_TOLERANCE_PCT = 4.0;
  localparam int  MAX_FORCED = 8;

  // SETTINGS
  // Set by the parent before go rises. Residual, noise and seed replace the
  // parameter file's own values only where their flags are set.
  string name = "case";
  string path = "";
  string forced = "-";         // trial:reads pairs, for example 5:10,12:10
  string verdict = "FAIL";     // MISS for a listed miss
  real   residual = 0.0;
  real   noise = 0.0;
  int    seed = 1;
  bit    set_residual = 1'b0;
  bit    set_noise = 1'b0;
  bit    set_seed = 1'b0;
  real   target = -1.0;        // code whose f0 is moved onto the tone, none if negative
  real   amplitude = 1e-3;     // V peak at the shunt
  real   load_step_a = 0.0;
  real   load_step_ms = -1.0;  // no step if negative
  real   hold_ms = 0.5;        // run on after done and after the load step
  real   limit_ms = 300.0;     // three searches of seven trials and margin
  int    phase_periods = 0;    // tone periods of node B read after the hold
  bit    trace = 1'b0;
  bit    go = 1'b0;

  // RESULTS
  bit         finished = 1'b0;
  bit         done_seen = 1'b0;
  int         failures = 0;
  logic [4:0] found;
  real        f0_hz = 0.0;
  real        error_pct = 0.0;
  real        tone_phase_deg = 0.0;  // node B against the tone, after the hold
  real        tone_gain = 0.0;

  // CHANNEL AND SEARCH
  logic [0:0]  cmp;
  logic [10:0] pins;
  logic        model_cmp;
  real         vin = 0.0;
  real         va, vb;

  wire       done   = pins[10];
  wire       busy   = pins[9];
  wire       tone   = pins[8];
  wire       cmp_en = pins[7];
  wire       clamp  = pins[6];
  wire       strobe = pins[5];
  wire [4:0] code   = pins[4:0];

  cal_cosim shell (.from_analog(cmp), .to_analog(pins));

  channel_model model (.vin, .code, .strobe, .clamp, .cmp_en, .cmp(model_cmp), .va, .vb);

  search_scoreboard board (.code, .strobe, .clamp, .tone, .cmp(cmp[0]), .cmp_en, .busy, .done);

  // SHUNT VOLTAGE
  // No #0 here, so the model's step at the same time sees the new value.
  real step_ns = -1.0;

  always #1000 vin = amplitude * $sin(2.0 * PI * TONE_HZ * ($realtime - FIRST_RISE_NS) * 1e-9) +
                     ((step_ns >= 0.0 && $realtime >= step_ns) ? load_step_a * SHUNT_OHM : 0.0);

  // FORCED READS
  int         forced_count = 0;
  int         forced_trial [MAX_FORCED];
  logic [1:0] forced_reads [MAX_FORCED];
  bit         forced_used [MAX_FORCED];
  bit         forcing = 1'b0;
  logic       forced_value = 1'b0;
  int         strobe_trials = 0;

  assign cmp[0] = forcing ? forced_value & cmp_en : model_cmp;

  // Each read is replaced 1 ns after its strobe rises, well before the
  // search samples cmp at the next rising clk. The value holds until the
  // next trial's first read. The first read of a trial strobes at a falling
  // tone edge, the second at a rising one.
  always @(posedge strobe) begin : replace
    int slot;
    #1;
    if (strobe && !tone) begin
      slot = -1;
      for (int k = 0; k < forced_count; k++)
        if (forced_trial[k] == strobe_trials) slot = k;
      strobe_trials++;
      forcing = slot >= 0;
      if (forcing) begin
        forced_value = forced_reads[slot][1];
        forced_used[slot] = 1'b1;
      end
    end else if (strobe && forcing) begin
      for (int k = 0; k < forced_count; k++)
        if (forced_trial[k] == strobe_trials - 1) forced_value = forced_reads[k][0];
    end
  end

  task automatic fail(input string text);
    $display("%0s %0s: %0s", verdict, name, text);
    failures++;
  endtask

  // Returns 0 if the list cannot be read.
  function automatic bit parse_forced();
    string rest, item;
    int    comma, got, trial;
    logic [1:0] reads;

    if (forced == "-") return 1'b1;
    rest = forced;
    while (rest.len() > 0) begin
      comma = rest.len();
      for (int k = 0; k < rest.len(); k++)
        if (comma == rest.len() && rest.substr(k, k) == ",") comma = k;
      item = rest.substr(0, comma - 1);
      if (comma < rest.len() - 1) rest = rest.substr(comma + 1, rest.len() - 1);
      else rest = "";
      got = $sscanf(item, "%d:%b", trial, reads);
      if (got != 2 || item != $sformatf("%0d:%b", trial, reads) || forced_count == MAX_FORCED) return 1'b0;
      forced_trial[forced_count] = trial;
      forced_reads[forced_count] = reads;
      forced_used[forced_count] = 1'b0;
      forced_count++;
    end
    return 1'b1;
  endfunction

  // CASE
  initial begin : run
    int      file;
    real     ratio, done_at, end_at;

    wait (go);
    board.label = name;
    board.verdict = verdict;
    board.trace = trace;

    // The model may load +model itself at time 0, so this load and the
    // changes after it wait 1 ns.
    #1;
    if (!parse_forced()) begin
      fail($sformatf("cannot read the forced reads '%0s'", forced));
      finished = 1'b1;
      disable run;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open the parameter file %0s", path));
      finished = 1'b1;
      disable run;
    end
    $fclose(file);
    model.load(path);
    if (set_residual) model.residual = residual;
    if (set_noise) model.noise = noise;
    if (set_seed) model.seed = seed;
    if (load_step_ms >= 0.0) step_ns = load_step_ms * 1e6;

    // TARGET CODE
    // f0 goes as the bias over the capacitance, so both node capacitors
    // are scaled to put the target's f0 on the tone.
    if (target >= 0.0) begin
      if (target > 31.0) fail($sformatf("target %.2f is outside the DAC", target));
      ratio = model.centre_hz(5'd0) * (30.0 + model.code_offset + target) / (30.0 + model.code_offset) / TONE_HZ;
      model.c_a *= ratio;
      model.c_b *= ratio;
      model.c_b_enabled *= ratio;
    end

    // SEARCH
    fork
      @(posedge done);
      #(limit_ms * 1e6 - $realtime);
    join_any
    #1;
    done_at = $realtime;
    done_seen = done;
    found = code;
    f0_hz = model.centre_hz(code);
    error_pct = 100.0 * (f0_hz / TONE_HZ - 1.0);

    if (!done) begin
      fail($sformatf("the search did not finish within %.0f ms, code %0d after %0d trials", limit_ms, code, board.trials));
    end else if (error_pct > F0_TOLERANCE_PCT || error_pct < -F0_TOLERANCE_PCT) begin
      fail($sformatf("code %0d has f0 %.2f Hz, %.2f%% from the tone, after %0d searches", code, f0_hz, error_pct, board.searches));
    end
    for (int k = 0; k < forced_count; k++)
      if (!forced_used[k]) fail($sformatf("forced trial %0d never ran", forced_trial[k]));

    // HOLD
    end_at = done_at + hold_ms * 1e6;
    if (step_ns >= 0.0 && step_ns + hold_ms * 1e6 > end_at) end_at = step_ns + hold_ms * 1e6;
    #(end_at - $realtime);

    // TONE PHASE
    // Node B against the tone over whole periods after the hold gives f0 at
    // the operating point that a load step leaves. Samples fall just after
    // the model's steps, on its 1 us grid.
    if (phase_periods > 0) begin
      real in_phase, quadrature, angle;
      in_phase = 0.0;
      quadrature = 0.0;
      #(1000.0 - ($realtime - 1000.0 * $floor($realtime / 1000.0)));
      repeat (phase_periods * 1000) begin
        #1000;
        #0 #0;
        angle = 2.0 * PI * TONE_HZ * ($realtime - FIRST_RISE_NS) * 1e-9;
        in_phase += vb * $sin(angle);
        quadrature += vb * $cos(angle);
      end
      tone_phase_deg = $atan2(quadrature, in_phase) * 180.0 / PI;
      tone_gain = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / (phase_periods * 1000) / amplitude;
    end

    // The model stops stepping to spare the cases still running.
    model.loaded = 1'b0;
    board.close();
    failures += board.failures;
    finished = 1'b1;
  end

endmodule
