`timescale 1ns/1ps
// Record bench: one calibration search around the channel model, set by plusargs.
module record_tb;

  search_case run ();

  initial begin
    string path, text;
    real   value;
    int    number;

    if (!$value$plusargs("model=%s", path)) $fatal(1, "record_tb: no +model=FILE");
    run.name = "record";
    run.path = path;

    if ($value$plusargs("residual=%f", value)) begin
      run.residual = value;
      run.set_residual = 1'b1;
    end
    if ($value$plusargs("noise=%f", value)) begin
      run.noise = value;
      run.set_noise = 1'b1;
    end
    if ($value$plusargs("seed=%d", number)) begin
      run.seed = number;
      run.set_seed = 1'b1;
    end
    if ($value$plusargs("target=%s", text) && text != "none") begin
      if ($sscanf(text, "%f", value) != 1 || value < 0.0) $fatal(1, "record_tb: unreadable +target=%0s", text);
      run.target = value;
    end
    if ($value$plusargs("amplitude=%f", value)) run.amplitude = value;
    if ($value$plusargs("load_step_a=%f", value)) run.load_step_a = value;
    if ($value$plusargs("load_step_ms=%f", value)) run.load_step_ms = value;
    if ($value$plusargs("hold_ms=%f", value)) run.hold_ms = value;
    if ($value$plusargs("limit_ms=%f", value)) run.limit_ms = value;
    if ($value$plusargs("phase_periods=%d", number)) run.phase_periods = number;
    if (run.load_step_a != 0.0 && run.load_step_ms < 0.0) $fatal(1, "record_tb: +load_step_a needs +load_step_ms");
    run.trace = $test$plusargs("trace");
    run.go = 1'b1;

    wait (run.finished);
    $display("record code=%0d f0_hz=%.3f error_pct=%.3f searches=%0d done=%0d failures=%0d phase_deg=%.4f tone_gain=%.4f",
             run.found, run.f0_hz, run.error_pct, run.board.searches, run.done_seen, run.failures, run.tone_phase_deg,
             run.tone_gain);

    // A search that never finished leaves no record to judge.
    if (!run.done_seen) $fatal(1, "record_tb: the search did not finish");
    $finish;
  end

endmodule
