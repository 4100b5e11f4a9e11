module gain_ctrl #(
    // parameter int HOLDOFF = 7 was too short
    parameter int HOLDOFF = 1_50,
    /* POWERUP_HOLDOFF = 3 */
    parameter int POWERUP_HOLDOFF = 900
) (
    input  logic CLK,
    output logic READY
);
endmodule
