`timescale 1ns / 1ps

// read with iverilog -grelative-include, so the path is from this folder
`include "../logic/gain_ctrl.sv"

module gain_ctrl_clock (
    input  logic RST_N,
    input  logic RANGE_REQ,
    input  logic WINDOW,
    output logic GL,
    output logic RANGE,
    output logic READY
);

  logic CLK = 1'b0;

  // 100 MHz from 6.25 ns, so that each rise comes 4.75 ns after the input
  // bridges pass an edge of the deck's controls
  initial #1.25 forever #5 CLK = ~CLK;

  gain_ctrl control (.*);

endmodule
