`timescale 1ns / 1ps

module gain_ctrl_tb;

  localparam real PERIOD = 10.0;
  localparam int HOLDOFF = 200;
  localparam int POWERUP_HOLDOFF = 1100;

  // reset is released through two flops, so the power-up hold-off starts on the
  // second edge after RST_N rises
  localparam int RESET_STAGES = 2;

  // unit 0 drives the model, the others are lanes, one for every phase and
  // spacing of the RANGE_REQ and WINDOW edges
  localparam int PHASES = 4;
  localparam int SPACINGS = 21;
  localparam int LANES = PHASES * SPACINGS;
  localparam int UNITS = 1 + LANES;
  localparam real WINDOW_NS = 250.0;

  // photocurrent pulse, small enough to keep both ranges clear of clipping
  localparam real PULSE_A = 1e-6;
  localparam real PULSE_EDGE_NS = 4.0;
  localparam real PULSE_WIDTH_NS = 96.0;
  localparam real RECORD_NS = 300.0;
  localparam real STEP_NS = 0.02;
  localparam real RATIO_MIN = 3.6;
  localparam real RATIO_MAX = 4.4;

  localparam real WATCHDOG_NS = 60e3;

  logic clk = 1'b0;
  logic [UNITS-1:0] rst_n, range_req, window;
  wire [UNITS-1:0] gl, range_out, ready;

  real photocurrent = 0.0;
  logic restart = 1'b1;
  real tiao, out;

  int failures = 0;
  int lanes_done = 0;
  bit [UNITS-1:0] rule_kept = '1;
  bit [UNITS-1:0] inside_seen = '0;

  always #(PERIOD / 2) clk = ~clk;

  // the model idles under restart outside its pulses, which keeps the run short
  doctia_model model (
      .photocurrent(photocurrent),
      .ambient(0.0),
      .gl(gl[0]),
      .hold(1'b0),
      .noise_on(1'b0),
      .restart(restart),
      .tiao(tiao),
      .out(out)
  );

  task automatic fail(input int u, input string message);
    failures++;
    $display("FAIL unit %0d at %0.3f ns: %s", u, $realtime, message);
  endtask

  for (genvar u = 0; u < UNITS; u++) begin : unit
    gain_ctrl dut (
        .CLK(clk),
        .RST_N(rst_n[u]),
        .RANGE_REQ(range_req[u]),
        .WINDOW(window[u]),
        .GL(gl[u]),
        .RANGE(range_out[u]),
        .READY(ready[u])
    );

    // reference
    bit started = 0;
    bit [1:0] reset_stages, request_stages, window_stages;
    bit expected_gl, expected_ready, window_before, raw_window;
    int count;

    always @(posedge clk or negedge rst_n[u])
      if (rst_n[u] === 1'b0) begin
        started = 1;
        reset_stages = 0;
        request_stages = 0;
        window_stages = 0;
        expected_gl = 0;
        expected_ready = 0;
        count = POWERUP_HOLDOFF;
      end else if (started) begin
        window_before = window_stages[1];
        raw_window = window[u];
        if (reset_stages[1]) begin
          if (request_stages[1] != expected_gl && !window_stages[1]) begin
            expected_gl = request_stages[1];
            if (count < HOLDOFF) count = HOLDOFF;
          end else if (count > 0) begin
            count--;
          end
          request_stages = {request_stages[0], range_req[u]};
          window_stages = {window_stages[0], window[u]};
          expected_ready = count == 0 && request_stages[1] == expected_gl;
        end
        reset_stages = {reset_stages[0], 1'b1};
      end

    // outputs at once on reset
    bit reset_seen = 0;

    always @(negedge rst_n[u]) begin
      reset_seen = 1;
      #0.001;
      if (gl[u] !== 1'b0 || range_out[u] !== 1'b0 || ready[u] !== 1'b0)
        fail(u, $sformatf("GL %b, RANGE %b, READY %b 1 ps into reset", gl[u], range_out[u], ready[u]));
    end

    // checks, half a cycle after every edge
    bit gl_last, ready_last, gl_differs, ready_differs, range_differs;

    always @(negedge clk)
      if (started) begin
        if (gl[u] !== expected_gl) begin
          if (!gl_differs) fail(u, $sformatf("GL %b, reference %b", gl[u], expected_gl));
          gl_differs = 1;
        end else gl_differs = 0;

        if (ready[u] !== expected_ready) begin
          if (!ready_differs) fail(u, $sformatf("READY %b, reference %b with %0d hold-off cycles left",
                                            ready[u], expected_ready, count));
          ready_differs = 1;
        end else ready_differs = 0;

        if (range_out[u] !== gl[u]) begin
          if (!range_differs) fail(u, $sformatf("RANGE %b differs from GL %b", range_out[u], gl[u]));
          range_differs = 1;
        end else range_differs = 0;

        if (ready[u] !== 1'b0 && request_stages[1] !== gl[u])
          fail(u, "READY high while the synchronised request differs from GL");

        // a change made on the edge just passed, not by reset
        if (gl[u] !== gl_last && !reset_seen) begin
          if (window_before) fail(u, "GL changed while the synchronised WINDOW was high");
          if (raw_window) begin
            if (rule_kept[u]) begin
              fail(u, "GL changed inside a window that kept the rule");
            end else begin
              inside_seen[u] = 1;
              if (ready_last !== 1'b0 || ready[u] !== 1'b0)
                fail(u, "READY high around a GL change inside the window");
            end
          end
        end

        gl_last = gl[u];
        ready_last = ready[u];
        reset_seen = 0;
      end

    if (u > 0) begin : lane
      initial run_lane(u, phase((u - 1) / SPACINGS), (u - 1) % SPACINGS);
    end
  end

  // the first edge of a pair comes this long before a clock edge. Spacings are
  // whole ns, so the second edge never lands on a clock edge either.
  function automatic real phase(input int index);
    case (index)
      0: return 0.5;
      1: return 3.5;
      2: return 6.5;
      default: return 9.5;
    endcase
  endfunction

  task automatic wait_ready(input int u, input int limit);
    int cycles;
    cycles = 0;
    while (ready[u] !== 1'b1 && cycles <= limit) begin
      @(negedge clk);
      cycles++;
    end
    if (ready[u] !== 1'b1) fail(u, $sformatf("READY still low after %0d cycles", limit));
  endtask

  // clock edges until READY rises, or until GL changes
  task automatic edges_to_ready(input int u, input int limit, output int edges);
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      edges++;
    end while (ready[u] !== 1'b1 && edges < limit);
  endtask

  task automatic edges_to_change(input int u, input int limit, output int edges);
    logic start;
    start = gl[u];
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      edges++;
    end while (gl[u] === start && edges < limit);
    if (gl[u] === start) fail(u, $sformatf("GL still %b %0d edges after the request", start, limit));
  endtask

  // mid-cycle, clear of both synchronisers' sampling edges
  task automatic request(input int u, input bit level);
    @(negedge clk);
    #1.3;
    range_req[u] = level;
  endtask

  // RANGE_REQ edge and WINDOW rise, spacing ns apart, the first phase ns before a
  // clock edge. With the request first the WINDOW rule is broken, and GL changes two
  // edges after the request is taken, so inside the window whenever the window is
  // taken on a later edge than the request.
  task automatic pair(input int u, input real phase, input real spacing, input bit window_first,
                      input bit level);
    real target;
    bit expected;
    wait_ready(u, HOLDOFF + 10);
    repeat (3) @(posedge clk);
    target = $realtime + 2 * PERIOD;
    #(target - phase - $realtime);

    rule_kept[u] = window_first;
    inside_seen[u] = 0;
    expected = !window_first && spacing > phase;
    if (window_first) window[u] = 1'b1;
    else range_req[u] = level;
    #(spacing);
    if (window_first) range_req[u] = level;
    else window[u] = 1'b1;
    #(WINDOW_NS - spacing);
    window[u] = 1'b0;

    repeat (4) @(posedge clk);
    #1;
    if (inside_seen[u] != expected)
      fail(u, $sformatf("%s first, %0.1f ns apart, %0.1f ns before the edge, GL change in the window %s",
                        window_first ? "window" : "request", spacing, phase,
                        expected ? "expected, not seen" : "not expected, seen"));
    if (gl[u] !== level) fail(u, $sformatf("GL %b after the window, request %b", gl[u], level));
    rule_kept[u] = 1;
  endtask

  task automatic run_lane(input int u, input real phase, input real spacing);
    wait_ready(u, 2 * POWERUP_HOLDOFF);
    pair(u, phase, spacing, 1, 1);
    pair(u, phase, spacing, 0, 0);
    pair(u, phase, spacing, 0, 1);
    pair(u, phase, spacing, 1, 0);
    wait_ready(u, HOLDOFF + 10);
    lanes_done++;
  endtask

  function automatic real trapezoid(input real t);
    real fall;
    fall = PULSE_EDGE_NS + PULSE_WIDTH_NS;
    if (t < PULSE_EDGE_NS) return PULSE_A * t / PULSE_EDGE_NS;
    if (t < fall) return PULSE_A;
    if (t < fall + PULSE_EDGE_NS) return PULSE_A * (1.0 - (t - fall) / PULSE_EDGE_NS);
    return 0.0;
  endfunction

  // OUT swing of unit 0's model for one pulse inside a window
  task automatic pulse_swing(output real swing);
    real baseline, lowest;
    @(negedge clk);
    window[0] = 1'b1;

    // inputs change half a model step away from its own steps
    #(2 * PERIOD + STEP_NS / 2);
    restart = 1'b0;
    #(PERIOD);
    baseline = out;
    lowest = out;
    for (int n = 0; n * STEP_NS < RECORD_NS; n++) begin
      photocurrent = trapezoid(n * STEP_NS);
      #(STEP_NS);
      if (out < lowest) lowest = out;
    end
    photocurrent = 0.0;
    restart = 1'b1;

    @(negedge clk);
    window[0] = 1'b0;
    swing = baseline - lowest;
  endtask

  task automatic finish();
    $display("failures = %0d", failures);
    $finish;
  endtask

  initial begin
    #WATCHDOG_NS;
    fail(0, "watchdog, the bench did not finish");
    finish();
  end

  int edges;
  real high_swing, low_swing, ratio, target;

  initial begin
    range_req = '0;
    window = '0;
    #1 rst_n = '0;
    #51 rst_n = '1;

    // power-up hold-off
    edges_to_ready(0, 2 * POWERUP_HOLDOFF, edges);
    if (edges != POWERUP_HOLDOFF + RESET_STAGES)
      fail(0, $sformatf("READY rose %0d edges after reset release, expected %0d", edges,
                        POWERUP_HOLDOFF + RESET_STAGES));

    // gain ratio of the model's two ranges. The bench runs with no corner, so the
    // model keeps its declared nominal parameters, whose pre-TIA gains are 4 : 1.
    pulse_swing(high_swing);
    request(0, 1);
    edges_to_change(0, 10, edges);
    edges_to_ready(0, 2 * HOLDOFF, edges);
    if (edges != HOLDOFF)
      fail(0, $sformatf("READY rose %0d edges after the change of GL, expected %0d", edges, HOLDOFF));
    pulse_swing(low_swing);
    ratio = low_swing > 0.0 ? high_swing / low_swing : 0.0;
    $display("OUT swing %0.2f mV in the high range, %0.2f mV in the low range, ratio %0.3f",
             1e3 * high_swing, 1e3 * low_swing, ratio);
    if (!(ratio >= RATIO_MIN && ratio <= RATIO_MAX))
      fail(0, $sformatf("range ratio %0.3f outside %0.1f to %0.1f", ratio, RATIO_MIN, RATIO_MAX));

    // changes inside a hold-off reload it
    wait_ready(0, 10);
    request(0, 0);
    edges_to_change(0, 10, edges);
    repeat (60) @(posedge clk);
    request(0, 1);
    edges_to_change(0, 10, edges);
    repeat (60) @(posedge clk);
    request(0, 0);
    edges_to_change(0, 10, edges);
    edges_to_ready(0, 2 * HOLDOFF, edges);
    if (edges != HOLDOFF)
      fail(0, $sformatf("READY rose %0d edges after the last of three changes, expected %0d", edges,
                        HOLDOFF));

    // request 3 ns before an edge, window 1 ns after it
    repeat (3) @(posedge clk);
    target = $realtime + 2 * PERIOD;
    #(target - 3.0 - $realtime);
    if (ready[0] !== 1'b1 || gl[0] !== 1'b0) fail(0, "not settled in the high range before the shot");
    rule_kept[0] = 0;
    inside_seen[0] = 0;
    range_req[0] = 1'b1;
    #4.0 window[0] = 1'b1;
    #(PERIOD - 0.999);
    if (ready[0] !== 1'b0) fail(0, "READY high after the edge that took the request");
    #(PERIOD);
    if (gl[0] !== 1'b1) fail(0, "GL did not change 19 ns into the window");
    if (ready[0] !== 1'b0) fail(0, "READY high as GL changed inside the window");
    #(WINDOW_NS - 2 * PERIOD);
    window[0] = 1'b0;
    @(negedge clk);
    if (!inside_seen[0]) fail(0, "the change of GL inside the window was not seen");
    rule_kept[0] = 1;

    // reset inside the hold-off, with the low range still requested
    repeat (80) @(posedge clk);
    if (ready[0] !== 1'b0) fail(0, "no hold-off running before reset");
    #3.7 rst_n[0] = 1'b0;
    #0.001;
    if (gl[0] !== 1'b0 || ready[0] !== 1'b0) fail(0, "GL or READY not cleared at once by reset");
    #35 rst_n[0] = 1'b1;
    edges_to_ready(0, 2 * POWERUP_HOLDOFF, edges);
    if (edges < POWERUP_HOLDOFF + RESET_STAGES)
      fail(0, $sformatf("READY rose %0d edges after reset release, hold-off cut by a pending request",
                        edges));
    if (gl[0] !== 1'b1) fail(0, "request pending at reset release not applied");

    wait (lanes_done == LANES);
    finish();
  end

endmodule
