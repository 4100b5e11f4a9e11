`timescale 1ns / 1ps

module gain_ctrl_tb;

  initial #100 $finish;

endmodule
