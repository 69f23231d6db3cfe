// Input device of one path: its transconductance behind the column node's pole

`timescale 1ns / 1ps

module input_device #(
    parameter real GM = 90e-6,
    parameter real COLUMN_POLE = 150e6,
    parameter real STEP = 1e-9
) (
    input  logic step,
    input  real  gate,
    output real  current    // drawn from the column
);
    real sensed;

    pole #(.FREQUENCY(COLUMN_POLE), .STEP(STEP)) column (.step, .in(gate), .out(sensed));
    assign current = GM * sensed;
endmodule
