// First stage: per path a 1:4 mirror into its load, with the bleeds' common-mode loop taking back
// a share of the mean column current ahead of both mirrors

`timescale 1ns / 1ps

module first_stage #(
    parameter real MIRROR_A = 4.0,
    parameter real MIRROR_B = 4.0,
    parameter real MIRROR_POLE_A = 5e6,
    parameter real MIRROR_POLE_B = 5e6,
    parameter real LOAD_A = 30e3,
    parameter real LOAD_B = 30e3,
    parameter real LOAD_POLE_A = 10e6,
    parameter real LOAD_POLE_B = 10e6,
    parameter real LOOP_A = 1.0,
    parameter real LOOP_B = 1.0,
    parameter real LOOP_POLE_A = 4e6,
    parameter real LOOP_POLE_B = 4e6,
    parameter real STEP = 1e-9
) (
    input  logic step,
    input  real  column_a,
    input  real  column_b,
    output real  out_a,
    output real  out_b
);
    // common-mode loop
    real mean;
    real bleed_a;
    real bleed_b;

    assign mean = (column_a + column_b) / 2.0;
    pole #(.FREQUENCY(LOOP_POLE_A), .STEP(STEP)) loop_a (.step, .in(LOOP_A * mean), .out(bleed_a));
    pole #(.FREQUENCY(LOOP_POLE_B), .STEP(STEP)) loop_b (.step, .in(LOOP_B * mean), .out(bleed_b));

    // mirrors
    real mirrored_a;
    real mirrored_b;

    pole #(.FREQUENCY(MIRROR_POLE_A), .STEP(STEP)) mirror_a (.step, .in(MIRROR_A * (column_a - bleed_a)), .out(mirrored_a));
    pole #(.FREQUENCY(MIRROR_POLE_B), .STEP(STEP)) mirror_b (.step, .in(MIRROR_B * (column_b - bleed_b)), .out(mirrored_b));

    // loads
    pole #(.FREQUENCY(LOAD_POLE_A), .STEP(STEP)) load_a (.step, .in(LOAD_A * mirrored_a), .out(out_a));
    pole #(.FREQUENCY(LOAD_POLE_B), .STEP(STEP)) load_b (.step, .in(LOAD_B * mirrored_b), .out(out_b));
endmodule
