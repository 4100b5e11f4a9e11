`timescale 1ns / 1ps

module gain_ctrl #(
    // 2 us at 100 MHz, the limit of the range_change_settling row; a change that
    // meets its row is settled before READY rises
    parameter int HOLDOFF = 200,
    // 11 us, the limit of the powerup_settling row, over the 9.54 us that the
    // power-up bench gives at ss_cold, counted from the release of reset
    parameter int POWERUP_HOLDOFF = 1100
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic RANGE_REQ,
    input  logic WINDOW,
    output logic GL,
    output logic RANGE,
    output logic READY
);

  localparam int COUNT_BITS = $clog2((HOLDOFF > POWERUP_HOLDOFF ? HOLDOFF : POWERUP_HOLDOFF) + 1);
  localparam logic [COUNT_BITS-1:0] HOLDOFF_COUNT = COUNT_BITS'(HOLDOFF);
  localparam logic [COUNT_BITS-1:0] POWERUP_COUNT = COUNT_BITS'(POWERUP_HOLDOFF);

  logic [1:0] reset_sync;
  logic reset_n;
  logic [1:0] request_sync;
  logic [1:0] window_sync;
  logic request, window;
  logic [COUNT_BITS-1:0] count, count_next;
  logic gl_next, change;

  // reset, asserted at once, released on the clock
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // synchronisers
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      request_sync <= 2'b00;
      window_sync <= 2'b00;
    end else begin
      request_sync <= {request_sync[0], RANGE_REQ};
      window_sync <= {window_sync[0], WINDOW};
    end

  assign request = request_sync[1];
  assign window = window_sync[1];

  // range change, only outside a listening window
  assign change = (request != GL) && !window;
  assign gl_next = change ? request : GL;

  always_comb begin
    if (change) count_next = (count > HOLDOFF_COUNT) ? count : HOLDOFF_COUNT;
    else if (count != '0) count_next = count - 1'b1;
    else count_next = count;
  end

  // READY is registered from the next state, so it falls on the edge at which
  // the synchronised request first differs from GL
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      GL <= 1'b0;
      count <= POWERUP_COUNT;
      READY <= 1'b0;
    end else begin
      GL <= gl_next;
      count <= count_next;
      READY <= (count_next == '0) && (request_sync[0] == gl_next);
    end

  assign RANGE = GL;

endmodule
