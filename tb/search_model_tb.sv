`timescale 1ns/1ps
// Self-checking bench of the calibration search around the channel model, one instance a case.
module search_model_tb #(
  parameter int CASES = 1    // lines of the case list, set by the build
) ();

  string lines [CASES];
  string model_dir;
  bit    lines_read = 1'b0;
  int    failures = 0;
  int    misses = 0;
  int    finished = 0;

  // CASE LIST
  // One case a line: name, corner, residual (mV), noise (mV rms), seed, target
  // code or -, forced reads or -, and miss or -. The corner names the
  // parameter file model_<corner>.txt in +model_dir. A case marked miss is a
  // listed miss: it still runs and prints its failures, which count apart.
  initial begin
    string cases_path, line, word;
    int    file, count;

    if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tb/search_model_cases.txt";
    if (!$value$plusargs("model_dir=%s", model_dir)) model_dir = "tests/cases";
    file = $fopen(cases_path, "r");
    if (file == 0) $fatal(1, "search_model_tb: cannot open the case list %0s", cases_path);

    count = 0;
    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#") continue;
      if (count == CASES) $fatal(1, "search_model_tb: %0s holds more than the %0d cases built", cases_path, CASES);
      lines[count] = line;
      count++;
    end
    $fclose(file);
    if (count != CASES) $fatal(1, "search_model_tb: %0s holds %0d cases, the bench was built for %0d", cases_path, count, CASES);
    lines_read = 1'b1;
  end

  for (genvar k = 0; k < CASES; k++) begin : slot
    search_case bench ();

    initial begin
      string line, name, corner, target, forced, listed;
      real   residual_mv, noise_mv, code, limit_ms;
      int    seed;

      wait (lines_read);
      line = lines[k];
      if ($sscanf(line, "%s %s %f %f %d %s %s %s", name, corner, residual_mv, noise_mv, seed, target, forced, listed) != 8 ||
          (listed != "-" && listed != "miss"))
        $fatal(1, "search_model_tb: unreadable case line: %0s", line);
      if (target == "-") code = -1.0;
      else if ($sscanf(target, "%f", code) != 1 || code < 0.0)
        $fatal(1, "search_model_tb: unreadable target in: %0s", line);

      bench.name = name;
      bench.path = {model_dir, "/model_", corner, ".txt"};
      bench.residual = residual_mv * 1e-3;
      bench.noise = noise_mv * 1e-3;
      bench.seed = seed;
      bench.set_residual = 1'b1;
      bench.set_noise = 1'b1;
      bench.set_seed = 1'b1;
      bench.target = code;
      bench.forced = forced;
      if (listed == "miss") bench.verdict = "MISS";
      bench.trace = $test$plusargs("trace");
      if ($value$plusargs("limit_ms=%f", limit_ms)) bench.limit_ms = limit_ms;
      bench.go = 1'b1;

      wait (bench.finished);
      $display("CASE %0s: code %0d, f0 %.2f Hz, %+.2f%%, %0d searches, %0d trials, %0d failures%0s", name, bench.found,
               bench.f0_hz, bench.error_pct, bench.board.searches, bench.board.trials, bench.failures,
               listed == "miss" ? ", listed miss" : "");
      if (listed == "miss") misses += bench.failures != 0;
      else failures += bench.failures;
      finished++;
    end
  end

  initial begin
    wait (lines_read);
    wait (finished == CASES);
    $display("listed_misses = %0d", misses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
