`timescale 1ns/1ps
// Scoreboard of the calibration search: each trial's reads against the decision table.
module search_scoreboard (
  input logic [4:0] code,
  input logic       strobe,
  input logic       clamp,
  input logic       tone,
  input logic       cmp,
  input logic       cmp_en,
  input logic       busy,
  input logic       done
);

  // documented behaviour of the search
  localparam int  SETTLE_PERIODS = 12;
  localparam int  MAX_SEARCHES = 3;
  localparam real TONE_PERIOD_NS = 1.0e6;
  localparam real HALF_CLOCK_NS = 15625.0;
  localparam real EDGE_SLACK_NS = 1.0;    // gate delay allowed after a tone edge

  typedef enum logic [2:0] {IDLE, SEARCH, RESULT_CHECK, UPPER_CHECK, FINISHED} phase_t;

  string      label = "";
  string      verdict = "FAIL";
  bit         trace = 1'b0;
  int         failures = 0;
  int         trials = 0;
  int         searches = 0;
  int         glitches = 0;
  bit         done_seen = 1'b0;

  phase_t     phase = IDLE;
  int         bit_index;
  logic [4:0] expected;        // code of the next trial, or the final code
  logic [4:0] result;
  logic [4:0] trial_code;
  logic       first_read, second_read;
  int         reads = 0;       // reads of the trial so far
  bit         reading = 1'b0;  // from the trial's first release to its last strobe
  bit         released = 1'b0; // clamp low
  bit         strobed = 1'b0;  // a strobe since clamp fell
  realtime    settle_from, changed_at, tone_at, first_at;
  realtime    release_at, strobe_fell_at, clamp_rose_at;
  realtime    glitch_at;
  logic [4:0] glitch_code;

  task automatic fail(input string text);
    $display("%0s %0s: %0s", verdict, label, text);
    failures++;
  endtask

  function automatic string ms(input realtime at);
    return $sformatf("%.3f ms", at / 1.0e6);
  endfunction

  // EXPECTATIONS
  task automatic finish_at_result();
    phase = FINISHED;
    expected = result;
  endtask

  task automatic restart_or_finish();
    if (searches < MAX_SEARCHES) begin
      searches++;
      phase = SEARCH;
      bit_index = 4;
      expected = 5'd16;
    end else begin
      finish_at_result();
    end
  endtask

  // DECISION TABLE
  // The first read runs from a rising tone edge to a falling one, the second
  // from a falling edge to a rising one. Reads 0 and 1 lead (f0 above the
  // tone), 1 and 0 lag, and equal reads sit in the dead band. Only a lead
  // clears a bit. In the recheck a lead at the result or a lag at the code
  // above contradicts it.
  task automatic decide();
    logic       leads, lags;
    logic [4:0] kept;
    phase_t     was;
    string      action;

    leads = !first_read && second_read;
    lags  = first_read && !second_read;
    was   = phase;

    case (phase)
      SEARCH: begin
        kept = leads ? trial_code & ~(5'd1 << bit_index) : trial_code;
        action = $sformatf("%0s bit %0d", leads ? "clear" : "keep", bit_index);
        if (bit_index > 0) begin
          bit_index--;
          expected = kept | (5'd1 << bit_index);
        end else begin
          result = kept;
          phase = RESULT_CHECK;
          expected = result;
        end
      end

      RESULT_CHECK:
        if (leads) begin
          action = "contradicted";
          restart_or_finish();
        end else if (result == 5'd31) begin
          action = "confirmed at the top code";
          finish_at_result();
        end else begin
          action = "confirmed";
          phase = UPPER_CHECK;
          expected = result + 5'd1;
        end

      UPPER_CHECK:
        if (lags) begin
          action = "contradicted";
          restart_or_finish();
        end else begin
          action = "confirmed";
          finish_at_result();
        end

      default: action = "none";
    endcase

    if (trace)
      $display("TRACE %0s: trial %0d at %0s, %0s code %0d, reads %b%b, %0s, next %0s %0d", label, trials - 1, ms(first_at),
               was == SEARCH ? "search" : was == RESULT_CHECK ? "result" : "upper", trial_code, first_read, second_read,
               action, phase == FINISHED ? "final" : "code", expected);
  endtask

  // START
  always @(posedge busy)
    if (phase == IDLE) begin
      phase = SEARCH;
      searches = 1;
      bit_index = 4;
      settle_from = $realtime;
      expected = 5'd16;
    end else begin
      fail($sformatf("busy rose again at %0s", ms($realtime)));
    end

  // The code changes with the strobe's fall, half a clk after the tone edge
  // that ends a trial, and must hold from the first release to the last strobe.
  always @(code) begin
    changed_at = $realtime;
    if (reading) fail($sformatf("code changed to %0d during the reads of trial %0d", code, trials - 1));
    if (done_seen) fail($sformatf("code changed to %0d after done, at %0s", code, ms($realtime)));
  end

  always @(tone) tone_at = $realtime;

  // RELEASE
  // clamp must fall exactly on a tone edge, a rising one for the first read
  // of a trial and a falling one for the second.
  always @(negedge clamp) begin : releases
    realtime settled;
    release_at = $realtime;
    released = 1'b1;
    strobed = 1'b0;

    if (release_at - tone_at > EDGE_SLACK_NS)
      fail($sformatf("clamp fell at %0s, %.3f us after the tone edge", ms(release_at), (release_at - tone_at) / 1e3));
    if (phase == IDLE || phase == FINISHED) begin
      fail($sformatf("clamp fell at %0s with no trial due", ms(release_at)));
      disable releases;
    end

    if (reads == 0) begin
      if (!tone) fail($sformatf("first release of trial %0d at %0s is not at a rising tone edge", trials, ms(release_at)));
      settled = release_at - (changed_at > settle_from ? changed_at : settle_from);
      if (settled < SETTLE_PERIODS * TONE_PERIOD_NS - HALF_CLOCK_NS - EDGE_SLACK_NS)
        fail($sformatf("trial %0d released at %0s after %.3f tone periods of settling", trials, ms(release_at),
                       settled / TONE_PERIOD_NS));
      if (code !== expected)
        fail($sformatf("trial %0d at %0s runs code %0d where the table gives %0d", trials, ms(release_at), code, expected));
      trial_code = code;
      first_at = release_at;
      trials++;
      reading = 1'b1;
    end else begin
      if (tone) fail($sformatf("second release of trial %0d at %0s is not at a falling tone edge", trials - 1, ms(release_at)));
      if (release_at - first_at > 1.5 * TONE_PERIOD_NS + EDGE_SLACK_NS)
        fail($sformatf("second release of trial %0d at %0s is not the period after the first read", trials - 1,
                       ms(release_at)));
    end
  end

  // clamp must rise with the strobe's fall and at no other time
  always @(posedge clamp) begin
    clamp_rose_at = $realtime;
    if (released && !strobed) fail($sformatf("clamp rose at %0s before its strobe", ms($realtime)));
    released = 1'b0;
  end

  // READS
  // A strobe is taken as a read only if it is still high 1 ns later. A
  // zero-width strobe points to a hazard in the strobe decode, and it is
  // counted once per case. cmp is taken 1 ns before the strobe's due fall,
  // the next rising clk, because cmp_en can fall on that edge after the last
  // read and clear cmp in the same time step.
  always @(posedge strobe) begin : strobes
    realtime at;
    at = $realtime;
    #(EDGE_SLACK_NS);

    if (!strobe) begin
      if (glitches == 0) begin
        glitch_at = at;
        glitch_code = code;
      end
      glitches++;

    end else begin
      strobed = 1'b1;
      if (at - tone_at > EDGE_SLACK_NS) fail($sformatf("strobe at %0s is off the tone edge", ms(at)));
      if (!cmp_en) fail($sformatf("strobe at %0s with cmp_en low", ms(at)));
      if (clamp !== 1'b0 || !released) fail($sformatf("strobe at %0s with clamp high", ms(at)));
      else if (at - release_at < TONE_PERIOD_NS / 2 - EDGE_SLACK_NS || at - release_at > TONE_PERIOD_NS / 2 + EDGE_SLACK_NS)
        fail($sformatf("strobe at %0s comes %.3f ms after clamp fell, not 0.5 ms", ms(at), (at - release_at) / 1e6));

      if (phase == IDLE || phase == FINISHED || !reading) begin
        fail($sformatf("strobe at %0s with no read due", ms(at)));
        @(negedge strobe);

      end else if (reads == 0) begin
        if (tone) fail($sformatf("first read of trial %0d strobes at %0s, not at a falling tone edge", trials - 1, ms(at)));
        reads = 1;
        read_at_fall(at, first_read);

      end else begin
        if (!tone) fail($sformatf("second read of trial %0d strobes at %0s, not at a rising tone edge", trials - 1, ms(at)));
        reading = 1'b0;
        read_at_fall(at, second_read);
        reads = 0;
        settle_from = strobe_fell_at;
        decide();
      end
    end
  end

  // Called 1 ns after the strobe rose at a read; returns cmp at the strobe's fall.
  task automatic read_at_fall(input realtime at, output logic value);
    #(HALF_CLOCK_NS - 2 * EDGE_SLACK_NS);
    value = cmp;
    if (value !== 1'b0 && value !== 1'b1) fail($sformatf("trial %0d read cmp %b at %0s", trials - 1, value, ms(at)));
    if (strobe) @(negedge strobe);
    strobe_fell_at = $realtime;
    if (strobe_fell_at - at < HALF_CLOCK_NS - EDGE_SLACK_NS || strobe_fell_at - at > HALF_CLOCK_NS + EDGE_SLACK_NS)
      fail($sformatf("strobe at %0s lasted %.3f us, not to the next rising clk", ms(at), (strobe_fell_at - at) / 1e3));
    #(EDGE_SLACK_NS);
    if (clamp !== 1'b1 || clamp_rose_at < strobe_fell_at)
      fail($sformatf("clamp did not rise with the strobe's fall at %0s", ms(strobe_fell_at)));
  endtask

  // END OF THE SEARCH
  // done rises with the last strobe's fall, so it is judged 2 ns later, after
  // the scoreboard's own decision on that read.
  always @(posedge done) begin
    #(2 * EDGE_SLACK_NS);
    done_seen = 1'b1;
    if (phase != FINISHED)
      fail($sformatf("done rose at %0s while the table expects code %0d in trial %0d", ms($realtime), expected, trials));
    else if (code !== expected)
      fail($sformatf("done rose at %0s with code %0d where the table gives %0d", ms($realtime), code, expected));
    if (cmp_en !== 1'b0) fail($sformatf("cmp_en not low after done rose at %0s", ms($realtime)));
    if (busy !== 1'b0) fail($sformatf("busy not low after done rose at %0s", ms($realtime)));
  end

  always @(posedge cmp_en)
    if (done_seen) fail($sformatf("cmp_en rose again at %0s after done", ms($realtime)));

  // Called once when the case ends.
  task automatic close();
    if (phase == FINISHED && !done_seen)
      fail($sformatf("the table finished the search at code %0d but done never rose", expected));
    if (done_seen && !done) fail("done fell after the search");
    if (glitches > 0)
      fail($sformatf("%0d zero-width strobes, the first at %0s with code %0d", glitches, ms(glitch_at), glitch_code));
  endtask

endmodule
