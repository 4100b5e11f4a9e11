module gain_ctrl #(
    parameter int HOLDOFF = 200
) (
    input  logic CLK,
    output logic READY
);
  localparam int POWERUP = 1100;
endmodule
