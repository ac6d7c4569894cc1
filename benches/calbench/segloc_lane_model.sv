// Latch sample of one Segloc lane against its code, from the locking equation of its oscillator
`default_nettype none
`timescale 1ns/1ps

module segloc_lane_model #(
  parameter realtime HALF_PERIOD = 2.0,
  parameter realtime LEAD = 0.5,
  parameter realtime SETTLE_MAX = 26.0
) (
  input  logic       clk,
  input  logic [5:0] code,
  output logic       sample
);

  localparam real PI = 3.14159265358979;

  typedef enum int {LANE, STATIC} mode_t;
  typedef enum int {LOW, HIGH, RANDOM} region_t;

  mode_t mode = STATIC;
  logic level = 1'b0;
  bit [31:0] noise = 1;

  real fref = 10.5e9;
  real theta = 0.0;
  real aperture = 4.0;
  real locking = 0.05;
  real injection_ratio = 0.8;
  real f0 [0:63];
  real detuning [0:63];
  real lock_edge [0:63];
  real psi [0:63];
  bit locked [0:63];
  region_t locked_region [0:63];
  real beat [0:63];
  real bound [0:255];
  region_t after [0:255];

  realtime start = 0.0;
  realtime settled_at = 0.0;
  real beat_origin = 0.0;
  event changed;

  // Curve of f0 against code: span is the end-to-end tuning as a fraction of fref, ripple and
  // bow shape it (steepest over mean step 1 + |ripple| + |bow|), and centre is the code, maybe
  // fractional or outside 0..63, whose f0 equals fref.
  function automatic real shape(real x, real ripple, real ripple_phase, real bow);
    return x + ripple * ($sin(2.0 * PI * x + ripple_phase) - $sin(ripple_phase)) / (2.0 * PI) + bow * x * (1.0 - x);
  endfunction

  task automatic build(input real reference, input real span, input real ripple, input real ripple_phase,
                       input real bow, input real centre, input real shift, input real lock_ratio,
                       input real injection, input real latch_phase, input real latch_aperture, input integer seed);
    real zero, r;
    fref = reference;
    theta = latch_phase;
    aperture = latch_aperture;
    locking = lock_ratio;
    injection_ratio = injection;
    noise = seed == 0 ? 1 : seed;
    start = $realtime;
    settled_at = start;
    beat_origin = 0.0;
    zero = shape(centre / 63.0, ripple, ripple_phase, bow);
    for (int c = 0; c < 64; c++) begin
      f0[c] = fref * (1.0 + span * (shape(c / 63.0, ripple, ripple_phase, bow) - zero)) + shift;
      detuning[c] = f0[c] - fref;

      // Equation 2.15 with fL = f0 K / 2Q, so f0 / 2Q = fL / K, and its lock edge
      lock_edge[c] = lock_ratio * f0[c] / $sqrt(1.0 - injection * injection);
      locked[c] = detuning[c] >= -lock_edge[c] && detuning[c] <= lock_edge[c];
      r = detuning[c] * injection / (lock_ratio * f0[c]);
      psi[c] = locked[c] ? ($atan(r) + $asin(r / (injection * $sqrt(1.0 + r * r)))) * 180.0 / PI : 0.0;
      locked_region[c] = region(theta + psi[c]);
      if (!locked[c])
        place_thresholds(c);
    end
    mode = LANE;
    -> changed;
  endtask

  task automatic hold(input logic value);
    mode = STATIC;
    level = value;
    -> changed;
  endtask

  // Native noise, because Icarus spends microseconds on each call of a system function
  function automatic real uniform(real low, real high);
    noise ^= noise << 13;
    noise ^= noise >> 17;
    noise ^= noise << 5;
    return low + (high - low) * (noise / 4294967296.0);
  endfunction

  function automatic logic coin();
    return uniform(0.0, 1.0) < 0.5;
  endfunction

  function automatic real floor(real x);
    real whole;
    whole = real'(longint'(x));
    return whole > x ? whole - 1.0 : whole;
  endfunction

  function automatic real wrap(real degrees);
    return degrees - 360.0 * floor((degrees + 180.0) / 360.0);
  endfunction

  // Where the sample stands for a locked phase, or after each threshold crossing of a beat.
  // The latch takes the forwarded clock at the rotated clock's edge, so its output is high over
  // half a turn and random within the aperture around either threshold.
  function automatic region_t region(real phase);
    real p;
    p = phase - 360.0 * floor(phase / 360.0);
    if (p < aperture / 2.0 || p > 360.0 - aperture / 2.0 || (p > 180.0 - aperture / 2.0 && p < 180.0 + aperture / 2.0))
      return RANDOM;
    return p < 180.0 ? HIGH : LOW;
  endfunction

  // Adler's beat of an unlocked code: with x = frac(w t) - 1/2 and w = sqrt(d^2 - e^2), the
  // phase is 2 atan((e + w tan(pi x)) / d), so that it slips a turn every 1 / w and lingers
  // where the injection pulls hardest. The thresholds are placed in x once a lane, to spare
  // the transcendental functions at every sample.
  task automatic place_thresholds(input int c);
    real d, e, w, slip, x, sign;
    int j;
    real phases [0:3];
    region_t regions [0:3];
    d = detuning[c] < 0.0 ? -detuning[c] : detuning[c];
    sign = detuning[c] < 0.0 ? -1.0 : 1.0;
    e = lock_edge[c];
    w = $sqrt(d * d - e * e);
    beat[c] = w;
    phases[0] = aperture / 2.0;
    phases[1] = 180.0 - aperture / 2.0;
    phases[2] = 180.0 + aperture / 2.0;
    phases[3] = 360.0 - aperture / 2.0;
    for (int k = 0; k < 4; k++) begin
      regions[k] = region(phases[k] + sign * 0.5 * aperture);
      slip = wrap(sign * (phases[k] - theta)) * PI / 180.0;
      x = $atan((d * $tan(slip / 2.0) - e) / w) / PI;

      // kept in rising order of x
      j = k;
      while (j > 0 && bound[4 * c + j - 1] > x) begin
        bound[4 * c + j] = bound[4 * c + j - 1];
        after[4 * c + j] = after[4 * c + j - 1];
        j--;
      end
      bound[4 * c + j] = x;
      after[4 * c + j] = regions[k];
    end
  endtask

  // Floors are written out in the two hot lines because each function call costs microseconds
  function automatic logic value(realtime now);
    real t, x, whole;
    region_t where;
    if (mode == STATIC)
      return level;
    if (^code === 1'bx || now < settled_at)
      return coin();
    if (locked[code]) begin
      where = locked_region[code];
    end else begin
      t = (now - start) * 1e-9 * fref;
      whole = real'(longint'(t));
      t = (whole > t ? whole - 1.0 : whole) / fref;
      x = beat[code] * (t - beat_origin);
      whole = real'(longint'(x));
      x = x - (whole > x ? whole - 1.0 : whole) - 0.5;
      where = x < bound[4 * code] ? after[4 * code + 3] :
              x < bound[4 * code + 1] ? after[4 * code] :
              x < bound[4 * code + 2] ? after[4 * code + 1] :
              x < bound[4 * code + 3] ? after[4 * code + 2] : after[4 * code + 3];
    end
    return where == RANDOM ? coin() : where == HIGH;
  endfunction

  // New code: the DAC moves and the oscillator re-locks or starts a beat of its own phase
  always @(code) begin
    settled_at = $realtime + uniform(2.0, SETTLE_MAX);
    beat_origin = ($realtime - start) * 1e-9 - uniform(0.0, 1e-6);
  end

  // The latch updates every reference cycle, but the synchroniser only ever sees its value
  // just before a clk edge, so the model is evaluated there alone. A steady sample waits for
  // the next code or lane to save simulation time.
  initial begin
    sample = 1'b0;
    forever begin
      @(negedge clk);
      #(HALF_PERIOD - LEAD);
      sample = value($realtime);
      while (mode != STATIC && (^code === 1'bx || $realtime < settled_at || !locked[code] || locked_region[code] == RANDOM)) begin
        #(2.0 * HALF_PERIOD);
        sample = value($realtime);
      end
      @(code or changed);
    end
  end

endmodule

`default_nettype wire
