// Real-number model of the channel: input transconductor, gyrator core and comparator at node B.
`timescale 1ns/1ps
module channel_model #(
  parameter real STEP_NS = 1000.0   // fixed step, 1 us
) (
  input  real        vin,      // shunt voltage, V
  input  logic [4:0] code,
  input  logic       strobe,
  input  logic       clamp,    // latch inputs held while high
  input  logic       cmp_en,
  output logic       cmp,      // 1 when V_B(t2) - V_B(t1) is above the residual
  output real        va,       // node A, differential, V
  output real        vb        // node B, differential, V
);

  localparam real PI = 3.141592653589793;
  localparam real STEP_S = STEP_NS * 1e-9;

  // PARAMETERS AT CODE 16
  // Transconductances and output conductances are differential (output
  // current into one side per volt across the pair), capacitances are
  // differential, poles in Hz, linear ranges in V.
  real gm1, gm2, gm3, gin;
  real go_a, go_b;
  real c_a, c_b, c_b_enabled;    // c_b with the comparator idle and enabled
  real pole1, pole2, pole3, pole_in;
  real range1, range2, range3, range_in;
  real code_offset;              // bias units beyond (30 + code) that the tails carry
  real residual = 0.0;           // V_B(t2) - V_B(t1) at which a read flips, V
  real noise = 0.0;              // rms noise at node B at one instant, V
  int  seed = 1;
  bit  loaded = 1'b0;

  // STATE
  real i1, i2, i3, iin;          // OTA output currents behind their internal poles
  real vin_last = 0.0;
  real va_last = 0.0;
  real vb_last = 0.0;
  real strobe_at, release_at;    // ns
  bit  strobe_pending = 1'b0;
  bit  release_pending = 1'b0;
  bit  released = 1'b0;          // V_B(t1) held since clamp fell
  real vb_t1, n1;

  initial begin
    string path;
    va = 0.0;
    vb = 0.0;
    i1 = 0.0;
    i2 = 0.0;
    i3 = 0.0;
    iin = 0.0;
    cmp = 1'b0;
    if ($value$plusargs("model=%s", path)) load(path);
  end

  // PARAMETER FILE
  // One "name value" pair a line, and lines starting with # are comments.
  // Every core parameter must be given, and an unknown name or an unreadable
  // line stops the run, so a garbled file cannot pass as a model.
  task automatic load(input string path);
    int    file, found;
    string line;
    logic [8*16-1:0] name;       // Icarus cannot case on a string
    real   value;
    int    given = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "channel_model: cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      found = $sscanf(line, "%s %f", name, value);
      if (found != 2) $fatal(1, "channel_model: unreadable line in %s: %s", path, line);
      given++;
      case (name)
        "gm1":         gm1 = value;
        "gm2":         gm2 = value;
        "gm3":         gm3 = value;
        "gin":         gin = value;
        "go_a":        go_a = value;
        "go_b":        go_b = value;
        "c_a":         c_a = value;
        "c_b":         c_b = value;
        "c_b_enabled": c_b_enabled = value;
        "pole1":       pole1 = value;
        "pole2":       pole2 = value;
        "pole3":       pole3 = value;
        "pole_in":     pole_in = value;
        "range1":      range1 = value;
        "range2":      range2 = value;
        "range3":      range3 = value;
        "range_in":    range_in = value;
        "code_offset": code_offset = value;
        "residual":    begin residual = value; given--; end
        "noise":       begin noise = value; given--; end
        "seed":        begin seed = int'(value); given--; end
        default:       $fatal(1, "channel_model: unknown parameter %0s in %s", name, path);
      endcase
    end
    $fclose(file);

    if (given != 18) $fatal(1, "channel_model: %s gives %0d of the 18 core parameters", path, given);
    if (gm1 <= 0 || gm2 <= 0 || gm3 <= 0 || gin <= 0 || c_a <= 0 || c_b <= 0 || c_b_enabled <= 0 ||
        pole1 <= 0 || pole2 <= 0 || pole3 <= 0 || pole_in <= 0 ||
        range1 <= 0 || range2 <= 0 || range3 <= 0 || range_in <= 0 || code_offset <= -30.0)
      $fatal(1, "channel_model: %s holds a parameter out of range", path);

    // A node's conductance is the real part of its admittance at f0, which the
    // 10 kHz core's node A takes below zero at hot corners through coupling that
    // lags. Refuse it only where it would undamp the pole pair or the loop's DC.
    if ((gm3 + go_b) / c_b + go_a / c_a <= 0 || (gm3 + go_b) / c_b_enabled + go_a / c_a <= 0 ||
        gm1 * gm2 + go_a * (gm3 + go_b) <= 0)
      $fatal(1, "channel_model: the conductances in %s leave the core undamped", path);
    loaded = 1'b1;
  endtask

  // BIAS SCALE
  // Every OTA bias follows the DAC, (30 + code) of 46 units, and the tails
  // carry code_offset units more that the code does not scale.
  function automatic real bias_scale(input logic [4:0] code);
    return (30.0 + code_offset + code) / (46.0 + code_offset);
  endfunction

  // CENTRE FREQUENCY
  // Resonance of the linear core at a code with node B's capacitance cb, poles left out.
  function automatic real resonance_hz(input logic [4:0] code, input real cb);
    real scale;
    scale = bias_scale(code);
    return scale * $sqrt((gm1 * gm2 + go_a * (gm3 + go_b)) / (c_a * cb)) / (2.0 * PI);
  endfunction

  // with calibration idle
  function automatic real centre_hz(input logic [4:0] code);
    return resonance_hz(code, c_b);
  endfunction

  // NOISE CORRELATION
  // Node B's noise is band-pass, so at a lag dt its correlation is that of the
  // pole pair at the present code with the comparator enabled.
  function automatic real correlation(input real dt);
    real scale, f0, q;
    scale = bias_scale(code);
    f0 = resonance_hz(code, c_b_enabled);
    q = 2.0 * PI * f0 / (scale * ((gm3 + go_b) / c_b_enabled + go_a / c_a));
    return $exp(-PI * f0 * dt / q) * $cos(2.0 * PI * f0 * dt);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // OTA
  // Output current of a weak-inversion pair, limited by tanh at its linear range.
  function automatic real drive(input real gm, input real range, input real v);
    return gm * range * $tanh(v / range);
  endfunction

  // One pole by the trapezoidal rule, from target t0 to t1 over a step.
  function automatic real lag(input real current, input real pole_hz, input real t0, input real t1);
    real x;
    x = PI * pole_hz * STEP_S;   // omega * h / 2
    return ((1.0 - x) * current + x * (t0 + t1)) / (1.0 + x);
  endfunction

  // Node voltage by the trapezoidal rule, with its own conductance implicit.
  function automatic real integrate(input real v, input real c, input real go, input real i0, input real i1_next);
    real k;
    k = c / STEP_S;
    return ((k - 0.5 * go) * v + 0.5 * (i0 + i1_next)) / (k + 0.5 * go);
  endfunction

  // STEP
  // The step runs after the bench's updates at the same time (#0), so vin is
  // the input at the end of the step. The implicit step starts from a linear
  // extrapolation, and each pass cuts its error by the loop's h gm / 2C (under
  // 1% for the 1 kHz core, about 6% for the 10 kHz core), so two passes leave
  // it under 1e-4 of the signal.
  always begin
    #(STEP_NS);
    #0 if (loaded) step();
  end

  task automatic step();
    real scale, cb;
    real g1, g2, g3, gi, ga, gb, p1, p2, p3, pin;
    real t1, t2, t3, tin, u1, u2, u3, uin;
    real va_next, vb_next, next1, next2, next3, next_in;

    scale = bias_scale(code);
    g1 = gm1 * scale;
    g2 = gm2 * scale;
    g3 = gm3 * scale;
    gi = gin * scale;
    ga = go_a * scale;
    gb = go_b * scale;
    p1 = pole1 * scale;
    p2 = pole2 * scale;
    p3 = pole3 * scale;
    pin = pole_in * scale;
    cb = (cmp_en === 1'b1) ? c_b_enabled : c_b;   // Icarus gives 0.0 for an unknown cmp_en

    // targets at the start of the step
    t1 = drive(g1, range1, vb);
    t2 = drive(g2, range2, va);
    t3 = drive(g3, range3, vb);
    tin = drive(gi, range_in, vin_last);
    uin = drive(gi, range_in, vin);
    next_in = lag(iin, pin, tin, uin);

    va_next = 2.0 * va - va_last;
    vb_next = 2.0 * vb - vb_last;
    repeat (2) begin
      u1 = drive(g1, range1, vb_next);
      u2 = drive(g2, range2, va_next);
      u3 = drive(g3, range3, vb_next);
      next1 = lag(i1, p1, t1, u1);
      next2 = lag(i2, p2, t2, u2);
      next3 = lag(i3, p3, t3, u3);

      // C_A dV_A/dt = gm1 V_B - go_A V_A
      // C_B dV_B/dt = gin V_in - gm2 V_A - gm3 V_B - go_B V_B
      va_next = integrate(va, c_a, ga, i1, next1);
      vb_next = integrate(vb, cb, gb, iin - i2 - i3, next_in - next2 - next3);
    end

    va_last = va;
    vb_last = vb;
    va = va_next;
    vb = vb_next;
    i1 = next1;
    i2 = next2;
    i3 = next3;
    iin = next_in;
    vin_last = vin;

    compare();
  endtask

  // COMPARATOR
  // Node B is taken at clamp's fall (t1) and at the strobe (t2), each between
  // the two time points around its edge. The noise at the two instants is
  // correlated through node B's band-pass.
  task automatic compare();
    real vb_t2, n2, n, rho, dt;

    if (release_pending) begin
      vb_t1 = at_edge(release_at);
      n1 = noise * gaussian();
      released = 1'b1;
      release_pending = 1'b0;
    end

    if (strobe_pending) begin
      if (released) begin
        dt = (strobe_at - release_at) * 1e-9;
        rho = correlation(dt);
        vb_t2 = at_edge(strobe_at);
        n = noise * gaussian();
        n2 = rho * n1 + $sqrt(1.0 - rho * rho) * n;
        cmp = cmp_en && (vb_t2 + n2 - vb_t1 - n1 > residual);
        released = 1'b0;
      end else begin
        // no release before the strobe, so the latch sees its clamped inputs
        cmp = cmp_en && (0.0 > residual);
      end
      strobe_pending = 1'b0;
    end
  endtask

  // node B at an edge within the step just taken
  function automatic real at_edge(input real at);
    real fraction;
    fraction = 1.0 - ($realtime - at) / STEP_NS;
    return vb_last + fraction * (vb - vb_last);
  endfunction

  always @(negedge clamp)
    if (cmp_en) begin
      release_at = $realtime;
      release_pending = 1'b1;
    end

  always @(posedge clamp) begin
    released = 1'b0;
    release_pending = 1'b0;
  end

  always @(posedge strobe) begin
    strobe_at = $realtime;
    strobe_pending = 1'b1;
  end

  always @(negedge cmp_en) cmp = 1'b0;

endmodule
