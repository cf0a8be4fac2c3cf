`timescale 1ns/1ps
// Scoreboard of the calibration search: each trial's reads against the decision table.
module search_scoreboard (
  input logic [4:0] code,
  input logic       strobe,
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
  localparam real EDGE_SLACK_NS = 1.0;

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
  logic       rise_read, fall_read;
  bit         reading = 1'b0;  // between the two reads of a trial
  realtime    settle_from, changed_at, tone_at, rise_at;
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
  // Rising 1 and falling 0 leads (f0 above the tone), rising 0 and falling 1
  // lags, and equal reads sit in the dead band. Only a lead clears a bit. In
  // the recheck a lead at the result or a lag at the code above contradicts it.
  task automatic decide();
    logic       leads, lags;
    logic [4:0] kept;
    phase_t     was;
    string      action;

    leads = rise_read && !fall_read;
    lags  = !rise_read && fall_read;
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
      $display("TRACE %0s: trial %0d at %0s, %0s code %0d, reads %b%b, %0s, next %0s %0d", label, trials - 1, ms(rise_at),
               was == SEARCH ? "search" : was == RESULT_CHECK ? "result" : "upper", trial_code, rise_read, fall_read,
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

  always @(code) begin
    changed_at = $realtime;
    if (reading) fail($sformatf("code changed to %0d between the reads of trial %0d", code, trials - 1));
    if (done_seen) fail($sformatf("code changed to %0d after done, at %0s", code, ms($realtime)));
  end

  always @(tone) tone_at = $realtime;

  // READS
  // A strobe is taken as a read only if it is still high 1 ns later. A
  // zero-width strobe points to a hazard in the strobe decode, and it is
  // counted once per case.
  always @(posedge strobe) begin : reads
    realtime at, settled;
    at = $realtime;
    #(EDGE_SLACK_NS);

    if (!strobe) begin
      if (glitches == 0) begin
        glitch_at = at;
        glitch_code = code;
      end
      glitches++;

    end else begin
      if (at - tone_at > EDGE_SLACK_NS) fail($sformatf("strobe at %0s is off the tone edge", ms(at)));
      if (!cmp_en) fail($sformatf("strobe at %0s with cmp_en low", ms(at)));

      if (phase == IDLE || phase == FINISHED) begin
        fail($sformatf("strobe at %0s with no trial due", ms(at)));
        @(negedge strobe);

      end else if (tone) begin
        if (reading) fail($sformatf("second rising-edge read in trial %0d, at %0s", trials - 1, ms(at)));
        settled = at - (changed_at > settle_from ? changed_at : settle_from);
        if (settled < SETTLE_PERIODS * TONE_PERIOD_NS)
          fail($sformatf("trial %0d read at %0s after %.3f tone periods of settling", trials, ms(at), settled / TONE_PERIOD_NS));
        if (code !== expected)
          fail($sformatf("trial %0d at %0s runs code %0d where the table gives %0d", trials, ms(at), code, expected));
        trial_code = code;
        rise_at = at;
        trials++;
        reading = 1'b1;
        @(negedge strobe) rise_read = cmp;
        if (rise_read !== 1'b0 && rise_read !== 1'b1) fail($sformatf("trial %0d read cmp %b at %0s", trials - 1, cmp, ms(at)));

      end else if (!reading) begin
        fail($sformatf("falling-edge read at %0s with no rising-edge read", ms(at)));
        @(negedge strobe);

      end else begin
        if (at - rise_at > TONE_PERIOD_NS / 2 + EDGE_SLACK_NS)
          fail($sformatf("trial %0d falling-edge read at %0s is not the tone fall after its rising-edge read", trials - 1, ms(at)));
        @(negedge strobe) fall_read = cmp;
        if (fall_read !== 1'b0 && fall_read !== 1'b1) fail($sformatf("trial %0d read cmp %b at %0s", trials - 1, cmp, ms(at)));
        reading = 1'b0;
        settle_from = $realtime;
        decide();
      end
    end
  end

  // END OF THE SEARCH
  // The outputs settle 1 ns after done, since they change in the same update.
  always @(posedge done) begin
    #(EDGE_SLACK_NS);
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
