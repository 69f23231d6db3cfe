// One real pole, y' = (x - y) / tau, exact for an input held over each step

`timescale 1ns / 1ps

module pole #(
    parameter real FREQUENCY = 1e6,
    parameter real STEP = 1e-9
) (
    input  logic step,
    input  real  in,
    output real  out
);
    localparam real DECAY = $exp(-2.0 * 3.14159265358979 * FREQUENCY * STEP);

    real last = 0.0;

    assign out = DECAY * last + (1.0 - DECAY) * in;

    always @(posedge step)
        last <= out;
endmodule
