`timescale 1ns/1ps
// Tone sweep of the channel model: one model a tone, amplitude and phase over whole periods.
module model_sweep #(
  parameter int  TONES = 31,
  parameter real LOW_HZ = 500.0,
  parameter real HIGH_HZ = 2000.0,
  parameter real AMPLITUDE = 1e-3,    // V peak at the shunt
  parameter real SETTLE_S = 40e-3,
  parameter real RECORD_S = 8e-3,
  parameter real STEP_NS = 1000.0     // the model's fixed step
) ();

  localparam real PI = 3.141592653589793;

  logic [4:0] code = 5'd16;
  logic       strobe = 1'b0;
  logic       clamp = 1'b1;
  logic       cmp_en = 1'b0;
  string      path;

  initial begin
    if (!$value$plusargs("model=%s", path)) $fatal(1, "model_sweep: no +model=FILE");
    if (TONES < 2 || LOW_HZ <= 0 || HIGH_HZ <= LOW_HZ) $fatal(1, "model_sweep: bad tone range");
  end

  for (genvar k = 0; k < TONES; k++) begin : tone
    localparam real HZ = LOW_HZ * (HIGH_HZ / LOW_HZ) ** (real'(k) / (TONES - 1));

    real vin = 0.0;
    real va, vb;
    real in_phase = 0.0, quadrature = 0.0;
    real window_ns;
    int  samples = 0;
    logic cmp;

    channel_model #(.STEP_NS(STEP_NS)) model (.vin, .code, .strobe, .clamp, .cmp_en, .cmp, .va, .vb);

    // SOURCE
    // The model reads vin after this update at each step.
    always #(STEP_NS) vin = AMPLITUDE * $sin(2.0 * PI * HZ * $realtime * 1e-9);

    // RECORD
    // Whole periods only, so the sums hold no leakage from the sine itself.
    initial begin
      window_ns = $floor(RECORD_S * HZ) / HZ * 1e9;
      if (window_ns <= 0) $fatal(1, "model_sweep: the record holds no whole period at %f Hz", HZ);
      #(SETTLE_S * 1e9);
      while ($realtime < SETTLE_S * 1e9 + window_ns) begin
        #(STEP_NS);
        #0 #0;
        in_phase += vb * $sin(2.0 * PI * HZ * $realtime * 1e-9);
        quadrature += vb * $cos(2.0 * PI * HZ * $realtime * 1e-9);
        samples++;
      end
      $display("tone %.6f %.9e %.9e", HZ, 2.0 * in_phase / samples / AMPLITUDE,
               2.0 * quadrature / samples / AMPLITUDE);
    end
  end

  initial begin
    #((SETTLE_S + RECORD_S + 2e-3) * 1e9);
    $finish;
  end

endmodule
