`timescale 1ps / 1fs

module doctia_model #(
    parameter real STEP_S = 20e-12,

    // pre-TIA: R0 (1 + s/wz) / (1 + s/wp) / (1 + s/wi) / (1 + s/(w0 Q) + s^2/w0^2)
    parameter real PRE_GAIN_OHM = 50e3,
    parameter real PRE_PAIR_HZ = 150e6,
    parameter real PRE_Q = 0.7,
    parameter real PRE_INNER_HZ = 1e12,
    parameter real LAG_ZERO_HZ = 250e6,  // (RF2 || RF3) CF1
    parameter real LAG_POLE_HZ = 200e6,  // RF3 CF1

    // pre-TIA in the low range (gl high), RL across the feedback network: a quarter of the gain
    parameter real PRE_GAIN_LOW_OHM = 12.5e3,
    parameter real PRE_PAIR_LOW_HZ = 150e6,
    parameter real PRE_Q_LOW = 0.7,
    parameter real PRE_INNER_LOW_HZ = 1e12,
    parameter real LAG_ZERO_LOW_HZ = 250e6,
    parameter real LAG_POLE_LOW_HZ = 200e6,

    // post amplifier: G (1 + s/wa) / (1 + s/wb) / (1 + s/wc) / (1 + s/(wp Qp) + s^2/wp^2)
    parameter real POST_DC_GAIN = 1.0,
    parameter real SHELF_ZERO_HZ = 45e3,  // (R7 + R8) CBP
    parameter real SHELF_POLE_HZ = 90e3,  // R7 CBP
    parameter real POST_POLE_HZ = 1e12,
    parameter real POST_PAIR_HZ = 300e6,
    parameter real POST_Q = 0.6,

    // levels
    parameter real TIAO_REST_V = 0.40,
    parameter real TIAO_MIN_V = 0.15,
    parameter real TIAO_MIN_LOW_V = 0.15,
    parameter real OUT_REST_V = 0.40,
    parameter real OUT_MIN_V = 0.02,
    parameter real OUT_MAX_V = 0.80,

    // input noise, white, one-sided
    parameter real NOISE_A_RTHZ = 0.9e-12,
    parameter real NOISE_LOW_A_RTHZ = 1.3e-12,  // RL adds its own thermal noise

    // ambient light loop, the corner of the sink's low pass (0 opens the loop)
    parameter real AMBIENT_HZ = 0.0,
    parameter integer SEED = 1
) (
    input real photocurrent,
    input real ambient,
    input logic gl,
    input logic hold,
    input logic noise_on,
    input logic restart,
    output real tiao,
    output real out
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_PS = STEP_S * 1e12;
  localparam real NOISE_SIGMA_A = NOISE_A_RTHZ * $sqrt(1.0 / (2.0 * STEP_S));
  localparam real NOISE_SIGMA_LOW_A = NOISE_LOW_A_RTHZ * $sqrt(1.0 / (2.0 * STEP_S));
  localparam real SINK_STEP = 1.0 - $exp(-2.0 * PI * AMBIENT_HZ * STEP_S);

  localparam int PRE_PAIR = 0;
  localparam int PRE_INNER = 1;
  localparam int LAG = 2;
  localparam int SHELF = 3;
  localparam int POST_POLE = 4;
  localparam int POST_PAIR = 5;
  localparam int PRE_PAIR_LOW = 6;
  localparam int PRE_INNER_LOW = 7;
  localparam int LAG_LOW = 8;
  localparam int SECTIONS = 9;

  // second-order sections, direct form I
  real b0[SECTIONS], b1[SECTIONS], b2[SECTIONS], a1[SECTIONS], a2[SECTIONS];
  real x1[SECTIONS], x2[SECTIONS], y1[SECTIONS], y2[SECTIONS];

  integer seed = SEED;
  real current, sink, residual, pre, pre_low, post;

  // bilinear map of (n0 + n1 s + n2 s^2) / (d0 + d1 s + d2 s^2)
  function automatic void discretize(input int k, input real n0, input real n1, input real n2,
                                     input real d0, input real d1, input real d2);
    real c, norm;
    c = 2.0 / STEP_S;
    norm = d0 + d1 * c + d2 * c * c;
    b0[k] = (n0 + n1 * c + n2 * c * c) / norm;
    b1[k] = (2.0 * n0 - 2.0 * n2 * c * c) / norm;
    b2[k] = (n0 - n1 * c + n2 * c * c) / norm;
    a1[k] = (2.0 * d0 - 2.0 * d2 * c * c) / norm;
    a2[k] = (d0 - d1 * c + d2 * c * c) / norm;
  endfunction

  function automatic real section(input int k, input real x);
    real y;
    y = b0[k] * x + b1[k] * x1[k] + b2[k] * x2[k] - a1[k] * y1[k] - a2[k] * y2[k];
    x2[k] = x1[k];
    x1[k] = x;
    y2[k] = y1[k];
    y1[k] = y;
    return y;
  endfunction

  function automatic void pole_pair(input int k, input real hz, input real q);
    real w0;
    w0 = 2.0 * PI * hz;
    discretize(k, 1.0, 0.0, 0.0, 1.0, 1.0 / (w0 * q), 1.0 / (w0 * w0));
  endfunction

  function automatic void real_pole(input int k, input real hz);
    discretize(k, 1.0, 0.0, 0.0, 1.0, 1.0 / (2.0 * PI * hz), 0.0);
  endfunction

  function automatic void zero_pole(input int k, input real gain, input real zero_hz, input real pole_hz);
    discretize(k, gain, gain / (2.0 * PI * zero_hz), 0.0, 1.0, 1.0 / (2.0 * PI * pole_hz), 0.0);
  endfunction

  function automatic real normal();
    real u1, u2;
    u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    u2 = ($random(seed) & 32'h7fffffff) / 2147483648.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic void clear();
    for (int k = 0; k < SECTIONS; k++) begin
      x1[k] = 0.0;
      x2[k] = 0.0;
      y1[k] = 0.0;
      y2[k] = 0.0;
    end
    sink = 0.0;
    tiao = TIAO_REST_V;
    out = OUT_REST_V;
  endfunction

  initial begin
    pole_pair(PRE_PAIR, PRE_PAIR_HZ, PRE_Q);
    real_pole(PRE_INNER, PRE_INNER_HZ);
    zero_pole(LAG, 1.0, LAG_ZERO_HZ, LAG_POLE_HZ);
    pole_pair(PRE_PAIR_LOW, PRE_PAIR_LOW_HZ, PRE_Q_LOW);
    real_pole(PRE_INNER_LOW, PRE_INNER_LOW_HZ);
    zero_pole(LAG_LOW, 1.0, LAG_ZERO_LOW_HZ, LAG_POLE_LOW_HZ);
    zero_pole(SHELF, POST_DC_GAIN, SHELF_ZERO_HZ, SHELF_POLE_HZ);
    real_pole(POST_POLE, POST_POLE_HZ);
    pole_pair(POST_PAIR, POST_PAIR_HZ, POST_Q);
    clear();
  end

  always #(STEP_PS) begin
    if (restart) begin
      clear();
    end else begin
      current = photocurrent + ambient + (noise_on ? (gl ? NOISE_SIGMA_LOW_A : NOISE_SIGMA_A) * normal() : 0.0);

      // ambient loop
      residual = current - sink;
      if (!hold) sink += SINK_STEP * residual;

      // pre-TIA, inverting, clipped where its last stage leaves saturation
      // Both ranges run on every step, so a range change switches between settled
      // responses and carries none of the circuit's switching kick.
      pre = PRE_GAIN_OHM * section(LAG, section(PRE_INNER, section(PRE_PAIR, residual)));
      pre_low = PRE_GAIN_LOW_OHM * section(LAG_LOW, section(PRE_INNER_LOW, section(PRE_PAIR_LOW, residual)));
      tiao = TIAO_REST_V - (gl ? pre_low : pre);
      if (gl && tiao < TIAO_MIN_LOW_V) tiao = TIAO_MIN_LOW_V;
      if (!gl && tiao < TIAO_MIN_V) tiao = TIAO_MIN_V;

      // post amplifier, clipped at the follower's limits
      post = section(POST_PAIR, section(POST_POLE, section(SHELF, tiao - TIAO_REST_V)));
      out = OUT_REST_V + post;
      if (out < OUT_MIN_V) out = OUT_MIN_V;
      if (out > OUT_MAX_V) out = OUT_MAX_V;
    end
  end

endmodule
