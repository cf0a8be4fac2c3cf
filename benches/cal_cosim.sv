`timescale 1ns/1ns
// Cosimulation shell around the calibration search, with its clock, tone and start.
module cal_cosim (
  input  logic [0:0]  from_analog,  // cmp
  output logic [10:0] to_analog    // done busy tone cmp_en clamp strobe code[4:0], MSB on the first pin
);

  localparam int HALF_CLOCK_NS = 15625;  // 32 kHz
  localparam int RESET_NS = 100_000;
  localparam int START_NS = 1_000_000;

  logic       clk = 1'b1;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       tone = 1'b0;
  logic [3:0] tone_count = 4'd0;

  logic       strobe, clamp, cmp_en, busy, done;
  logic [4:0] code;

  // CLOCK AND TONE
  // The first falling clk edge is at 15.625 us, and the tone rises on it, so
  // the bench's sine must be delayed by the same amount.
  always #HALF_CLOCK_NS clk = ~clk;

  always @(negedge clk) begin
    tone_count <= tone_count + 4'd1;
    if (tone_count == 4'd0) tone <= ~tone;
  end

  // rst_n falls at 1 ns, so the reset is an edge that every register sees
  initial begin
    #1 rst_n = 1'b0;
    #RESET_NS rst_n = 1'b1;
    #(START_NS - RESET_NS) start = 1'b1;
    #(4 * HALF_CLOCK_NS) start = 1'b0;
  end

  calibration search (
    .clk    (clk),
    .rst_n  (rst_n),
    .tone   (tone),
    .start  (start),
    .cmp    (from_analog[0]),
    .strobe (strobe),
    .clamp  (clamp),
    .cmp_en (cmp_en),
    .code   (code),
    .busy   (busy),
    .done   (done)
  );

  assign to_analog = {done, busy, tone, cmp_en, clamp, strobe, code};

endmodule
