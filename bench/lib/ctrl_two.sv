// ctrl with two sites behind the three-site port list of the co-simulation decks
// The third select and pre-select stay low, so that deck's third site rests with the idle ones and a
// frame takes two slots.

`timescale 1ns / 1ps

module ctrl_two (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       lp,
    input  logic       cal,
    input  logic       cmp,
    output logic [2:0] sel,
    output logic [2:0] pre,
    output logic       lpb,
    output logic       phi1,
    output logic       phi1b,
    output logic       phi2,
    output logic       phi2b,
    output logic       t0,
    output logic       t0b,
    output logic       t1,
    output logic       t1b,
    output logic       r0,
    output logic       r0b,
    output logic       r1,
    output logic       r1b,
    output logic       strobe,
    output logic [4:0] dac,
    output logic       dh,
    output logic       ready
);

    assign sel[2] = 1'b0;
    assign pre[2] = 1'b0;

    ctrl #(.PIXELS(2), .FAST_CYCLES(0), .SETTLE_CYCLES(0)) core (
        .clk, .rst_n, .lp, .cal, .cmp,
        .sel(sel[1:0]), .pre(pre[1:0]),
        .lpb, .phi1, .phi1b, .phi2, .phi2b, .t0, .t0b, .t1, .t1b, .r0, .r0b, .r1, .r1b,
        .strobe, .dac, .dh, .ready
    );

endmodule
