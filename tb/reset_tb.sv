`timescale 1ns/1ns
// Reset test of the calibration search: no output may be unknown while rst_n is low.
module reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       tone = 1'b0;
  logic       start = 1'b0;
  logic       cmp;            // left unknown on purpose
  logic       strobe, clamp, cmp_en, busy, done;
  logic [4:0] code;
  int         unknowns = 0;

  calibration search (
    .clk, .rst_n, .tone, .start, .cmp, .strobe, .clamp, .cmp_en, .code, .busy, .done
  );

  // Icarus 13 gave $isunknown true on this known vector, so the XOR reduction is used.
  task automatic count(string when);
    if (^{strobe, clamp, cmp_en, code, busy, done} === 1'bx) begin
      $display("unknown output %s: strobe %b clamp %b cmp_en %b code %b busy %b done %b",
               when, strobe, clamp, cmp_en, code, busy, done);
      unknowns++;
    end
  endtask

  initial begin
    // reset with no clock yet
    #1 rst_n = 1'b0;
    #10 count("after the reset edge");

    // clock and tone running in reset
    repeat (40) begin
      #15625 clk = ~clk;
      if (clk) tone = ~tone;
      count("with the clock running in reset");
    end

    // out of reset, idle
    rst_n = 1'b1;
    repeat (8) begin
      #15625 clk = ~clk;
      count("idle after reset");
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
