// CBIA: differential gain behind one pole, and a common-mode gain that rises with frequency

`timescale 1ns / 1ps

module cbia #(
    parameter real GAIN = 6.0,
    parameter real POLE = 10e6,
    parameter real COMMON = 0.0,
    parameter real COMMON_TAU = 0.0,
    parameter real STEP = 1e-9
) (
    input  logic step,
    input  real  in_a,
    input  real  in_b,
    output real  out
);
    real difference;
    real common;
    real last_common = 0.0;

    pole #(.FREQUENCY(POLE), .STEP(STEP)) differential (.step, .in(GAIN * (in_a - in_b)), .out(difference));
    assign common = (in_a + in_b) / 2.0;
    assign out = difference + COMMON * common + COMMON_TAU * (common - last_common) / STEP;

    always @(posedge step)
        last_common <= common;
endmodule
