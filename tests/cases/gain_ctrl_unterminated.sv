`timescale 1ns / 1ps

module gain_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic RANGE_REQ,
    input  logic WINDOW,
    output logic GL,
    output logic RANGE,
    output logic READY
);

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) GL <= 1'b0;
    else GL <= RANGE_REQ

  assign RANGE = GL;
  assign READY = 1'b1;

endmodule
