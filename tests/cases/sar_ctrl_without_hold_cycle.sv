// Cayro SAR control with its hold cycle left out

module cayro_sar_ctrl #(
    parameter int RELEASE_CYCLE = 6,
    parameter int REPEAT_CYCLES = 32
) (
    input  logic clk
);

    localparam int LAST_CYCLE = 38 + REPEAT_CYCLES - 1;
    localparam int RESULT_CYCLE = 38 + 11;

endmodule
