`timescale 1ns / 1ps

module gain_ctrl_reset_tb;

  localparam real PERIOD = 10.0;
  localparam real PS = 0.001;
  localparam int RESETS = 400;
  localparam int LONGEST_RUN = 2500;
  localparam int LONGEST_RESET = 40;

  // inputs, clock and registers all start unknown, as in silicon before the first reset
  logic clk, rst_n, range_req, window;
  wire gl, range_out, ready;

  gain_ctrl dut (
      .CLK(clk),
      .RST_N(rst_n),
      .RANGE_REQ(range_req),
      .WINDOW(window),
      .GL(gl),
      .RANGE(range_out),
      .READY(ready)
  );

  integer reset_seed = 1;
  integer request_seed = 2;
  integer window_seed = 3;

  bit armed = 0;
  bit inputs_known = 0;
  int samples = 0;
  int unknowns = 0;

  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // sampled 1 ps after every clock and reset edge, once reset has been asserted
  task automatic sample();
    if (armed) begin
      samples++;
      if (unknown(gl)) unknowns++;
      if (unknown(range_out)) unknowns++;
      if (unknown(ready)) unknowns++;
    end
  endtask

  always @(clk) #0.001 sample();
  always @(rst_n) #0.001 sample();

  initial begin
    #3.3 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // request activity, bursts of short gaps among long ones
  initial begin
    wait (inputs_known);
    forever begin
      if ($dist_uniform(request_seed, 0, 3) == 0) #(PS * $dist_uniform(request_seed, 1, 30_000));
      else #(PS * $dist_uniform(request_seed, 30_000, 3_000_000));
      range_req = ~range_req;
    end
  end

  initial begin
    wait (inputs_known);
    forever begin
      #(PS * $dist_uniform(window_seed, 1, 2_000_000));
      window = 1'b1;
      #(PS * $dist_uniform(window_seed, 1, 1_000_000));
      window = 1'b0;
    end
  end

  initial begin
    #(21.7);
    armed = 1;
    rst_n = 1'b0;

    // inputs settle inside the first reset
    #(PS * $dist_uniform(reset_seed, 1_000, 30_000));
    range_req = $dist_uniform(reset_seed, 0, 1);
    window = $dist_uniform(reset_seed, 0, 1);
    inputs_known = 1;
    #(PS * $dist_uniform(reset_seed, 1_000, 30_000));
    rst_n = 1'b1;

    // each reset held from a fraction of a cycle to many cycles, released anywhere in a cycle
    for (int n = 0; n < RESETS; n++) begin
      #($dist_uniform(reset_seed, 1, LONGEST_RUN) * PERIOD + PS * $dist_uniform(reset_seed, 0, 9_999));
      rst_n = 1'b0;
      if ($dist_uniform(reset_seed, 0, 1) == 0)
        #(PS * $dist_uniform(reset_seed, 50, 9_999));
      else
        #($dist_uniform(reset_seed, 1, LONGEST_RESET) * PERIOD + PS * $dist_uniform(reset_seed, 0, 9_999));
      rst_n = 1'b1;
    end
    #(LONGEST_RUN * PERIOD);

    $display("reset test: %0d resets, %0d samples", RESETS + 1, samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
