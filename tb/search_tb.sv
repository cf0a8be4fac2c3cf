`timescale 1ns/1ns
// Directed bench of the calibration search against a plant whose phase flips at one code.
module search_tb;

  logic [0:0]  cmp;
  logic [10:0] pins;
  int          target, disturb, failures;

  cal_cosim shell (.from_analog(cmp), .to_analog(pins));

  wire       done   = pins[10];
  wire       cmp_en = pins[7];
  wire       tone   = pins[8];
  wire       strobe = pins[5];
  wire [4:0] code   = pins[4:0];

  // PLANT
  // Above the target code the output leads the tone, at and below it lags. A
  // read gives V_B(t2) - V_B(t1), so a lead reads 0 from a rising edge to a
  // falling one and 1 from a falling edge to a rising one. With disturb set,
  // both reads at code 8 see a load step that makes them lead.
  always @(posedge strobe) begin : plant
    bit leads;
    leads = code > target;
    if (disturb != 0 && code == 8 && $time < 31ms) leads = 1'b1;
    #500 cmp[0] = tone ? leads : ~leads;
  end

  initial begin
    cmp = 1'b0;
    if (!$value$plusargs("target=%d", target)) target = 14;
    if (!$value$plusargs("disturb=%d", disturb)) disturb = 0;
    failures = 0;

    #250ms;
    if (!done) begin
      $display("FAIL target %0d: done never rose", target);
      failures++;
    end
    if (cmp_en) begin
      $display("FAIL target %0d: cmp_en still high after the search", target);
      failures++;
    end
    if (code !== target[4:0]) begin
      $display("FAIL target %0d: search ended at code %0d", target, code);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
