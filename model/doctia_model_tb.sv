`timescale 1ps / 1fs

module doctia_model_tb;

`include "doctia_params.svh"

  localparam real STEP_S = 20e-12;
  localparam real STEP_PS = STEP_S * 1e12;
  localparam real PI = 3.14159265358979;

  // sine sweep
  localparam real SWEEP_AMPLITUDE_A = 10e-9;
  localparam real SWEEP_SPAN_S = 150e-9;

  // photocurrent pulse, as in the pulse bench
  localparam real PULSE_START_S = 50e-9;
  localparam real PULSE_EDGE_S = 4e-9;
  localparam real PULSE_WIDTH_S = 96e-9;
  localparam real RECORD_S = 260e-9;
  localparam int RECORD_EVERY = 5;

  // ambient current step
  localparam int STEP_ROWS = 2000;

  real photocurrent, ambient;
  logic low_range;
  logic hold;
  logic noise_on;
  logic restart;
  real tiao, out;

  doctia_model #(
      .STEP_S(STEP_S),
      .PRE_GAIN_OHM(PRE_GAIN_OHM),
      .PRE_PAIR_HZ(PRE_PAIR_HZ),
      .PRE_Q(PRE_Q),
      .PRE_INNER_HZ(PRE_INNER_HZ),
      .LAG_ZERO_HZ(LAG_ZERO_HZ),
      .LAG_POLE_HZ(LAG_POLE_HZ),
      .PRE_GAIN_LOW_OHM(PRE_GAIN_LOW_OHM),
      .PRE_PAIR_LOW_HZ(PRE_PAIR_LOW_HZ),
      .PRE_Q_LOW(PRE_Q_LOW),
      .PRE_INNER_LOW_HZ(PRE_INNER_LOW_HZ),
      .LAG_ZERO_LOW_HZ(LAG_ZERO_LOW_HZ),
      .LAG_POLE_LOW_HZ(LAG_POLE_LOW_HZ),
      .POST_DC_GAIN(POST_DC_GAIN),
      .SHELF_ZERO_HZ(SHELF_ZERO_HZ),
      .SHELF_POLE_HZ(SHELF_POLE_HZ),
      .POST_POLE_HZ(POST_POLE_HZ),
      .POST_PAIR_HZ(POST_PAIR_HZ),
      .POST_Q(POST_Q),
      .TIAO_REST_V(TIAO_REST_V),
      .TIAO_MIN_V(TIAO_MIN_V),
      .TIAO_MIN_LOW_V(TIAO_MIN_LOW_V),
      .OUT_REST_V(OUT_REST_V),
      .OUT_MIN_V(OUT_MIN_V),
      .OUT_MAX_V(OUT_MAX_V),
      .NOISE_A_RTHZ(NOISE_A_RTHZ),
      .NOISE_LOW_A_RTHZ(NOISE_LOW_A_RTHZ),
      .AMBIENT_HZ(AMBIENT_HZ)
  ) dut (
      .photocurrent(photocurrent),
      .ambient(ambient),
      .gl(low_range),
      .hold(hold),
      .noise_on(noise_on),
      .restart(restart),
      .tiao(tiao),
      .out(out)
  );

  string mode, list_name, result_name;
  integer list, result, count;
  real value, span_s, hold_from_s;

  // inputs change half a step away from the model's own steps
  task automatic start_record();
    photocurrent = 0.0;
    ambient = 0.0;
    hold = 0;
    restart = 1;
    #(STEP_PS);
    restart = 0;
  endtask

  function automatic logic holding(input real t);
    return hold_from_s >= 0.0 && t >= hold_from_s;
  endfunction

  function automatic real trapezoid(input real t, input real amplitude);
    real rise_end, fall_start;
    rise_end = PULSE_START_S + PULSE_EDGE_S;
    fall_start = rise_end + PULSE_WIDTH_S;
    if (t < PULSE_START_S) return 0.0;
    if (t < rise_end) return amplitude * (t - PULSE_START_S) / PULSE_EDGE_S;
    if (t < fall_start) return amplitude;
    if (t < fall_start + PULSE_EDGE_S) return amplitude * (1.0 - (t - fall_start) / PULSE_EDGE_S);
    return 0.0;
  endfunction

  task automatic sine(input real hz);
    int settle, span, periods;
    real t, in_phase, quadrature;
    periods = $rtoi($ceil(SWEEP_SPAN_S * hz));
    if (periods < 1) periods = 1;
    span = $rtoi($floor(periods / (hz * STEP_S) + 0.5));
    settle = span;
    in_phase = 0.0;
    quadrature = 0.0;
    start_record();
    for (int n = 0; n < settle + span; n++) begin
      t = n * STEP_S;
      photocurrent = SWEEP_AMPLITUDE_A * $sin(2.0 * PI * hz * t);
      hold = holding(t);
      #(STEP_PS);
      if (n >= settle) begin
        in_phase += (out - OUT_REST_V) * $sin(2.0 * PI * hz * t);
        quadrature += (out - OUT_REST_V) * $cos(2.0 * PI * hz * t);
      end
    end
    $fdisplay(result, "%.9e %.9e %.9e", hz, 2.0 * in_phase / (span * SWEEP_AMPLITUDE_A),
              2.0 * quadrature / (span * SWEEP_AMPLITUDE_A));
  endtask

  task automatic pulse(input int index, input real amplitude);
    int steps;
    real t;
    steps = $rtoi(RECORD_S / STEP_S);
    start_record();
    for (int n = 0; n <= steps; n++) begin
      t = n * STEP_S;
      photocurrent = trapezoid(t, amplitude);
      hold = holding(t);
      #(STEP_PS);
      if (n % RECORD_EVERY == 0) $fdisplay(result, "%0d %.6e %.9e %.9e", index, t, out, tiao);
    end
  endtask

  task automatic ambient_step(input int index, input real amplitude);
    int steps, every;
    real t;
    steps = $rtoi(span_s / STEP_S);
    every = steps / STEP_ROWS;
    if (every < 1) every = 1;
    start_record();
    for (int n = 0; n <= steps; n++) begin
      t = n * STEP_S;
      ambient = amplitude;
      hold = holding(t);
      #(STEP_PS);
      if (n % every == 0) $fdisplay(result, "%0d %.9e %.9e %.9e", index, t, out, tiao);
    end
  endtask

  initial begin
    photocurrent = 0.0;
    ambient = 0.0;
    low_range = 0;
    hold = 0;
    noise_on = 0;
    restart = 1;
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("list=%s", list_name) ||
        !$value$plusargs("result=%s", result_name)) begin
      $display("ERROR: give +mode=sweep|pulse|step, +list=FILE and +result=FILE");
      $finish;
    end
    if ($test$plusargs("low_range")) low_range = 1;
    if ($test$plusargs("noise")) noise_on = 1;

    // hold rises this long after each record starts, and never when negative
    if (!$value$plusargs("hold_from=%f", hold_from_s)) hold_from_s = -1.0;
    if (!$value$plusargs("span=%f", span_s)) span_s = 0.0;
    if (mode == "step" && span_s <= 0.0) begin
      $display("ERROR: +mode=step needs +span=SECONDS");
      $finish;
    end

    list = $fopen(list_name, "r");
    result = $fopen(result_name, "w");
    if (list == 0 || result == 0) begin
      $display("ERROR: cannot open %s or %s", list_name, result_name);
      $finish;
    end

    #(STEP_PS / 2.0);
    if (mode == "sweep") $fdisplay(result, "frequency zt zt");
    else if (mode == "pulse") $fdisplay(result, "pulse time out tiao");
    else if (mode == "step") $fdisplay(result, "step time out tiao");
    else begin
      $display("ERROR: unknown mode %s", mode);
      $finish;
    end

    count = 0;
    while ($fscanf(list, "%f\n", value) == 1) begin
      if (mode == "sweep") sine(value);
      else if (mode == "pulse") pulse(count, value);
      else ambient_step(count, value);
      count++;
    end
    if (!$feof(list) || count == 0) $display("ERROR: %s is not a list of numbers", list_name);
    $fclose(result);
    $display("done %0d", count);
    $finish;
  end

endmodule
