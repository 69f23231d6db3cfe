// Signal path of one site from the electrodes to the CBIA output, with the parameters of one corner

`timescale 1ns / 1ps

module channel #(
    parameter real STEP = 1e-9,
    parameter bit  SWITCHING = 1    // SC resistors clocked, or held open as the reject deck holds them
) (
    input  logic step,
    input  real  bath,
    input  real  signal,
    output real  gate_a,
    output real  gate_b,
    output real  out_a,
    output real  out_b,
    output real  out
);
    import corner::*;

    real cleft;
    real column_a;
    real column_b;

    electrode_interface #(
        .ELECTRODE(ELECTRODE), .SEAL(SEAL), .STEP(STEP),
        .GATE_C_A(GATE_C_A), .GATE_C_B(GATE_C_B),
        .GATE_G_A(GATE_G_A + (SWITCHING ? 1.0 / SC_R_A : 0.0)),
        .GATE_G_B(GATE_G_B + (SWITCHING ? 1.0 / SC_R_B : 0.0))
    ) electrodes (.step, .bath, .signal, .cleft, .gate_a, .gate_b);

    input_device #(.GM(GM_A), .COLUMN_POLE(GM_POLE_A), .STEP(STEP)) device_a (.step, .gate(gate_a), .current(column_a));
    input_device #(.GM(GM_B), .COLUMN_POLE(GM_POLE_B), .STEP(STEP)) device_b (.step, .gate(gate_b), .current(column_b));

    first_stage #(
        .MIRROR_A(MIRROR_A), .MIRROR_B(MIRROR_B), .MIRROR_POLE_A(MIRROR_POLE_A), .MIRROR_POLE_B(MIRROR_POLE_B),
        .LOAD_A(LOAD_R_A), .LOAD_B(LOAD_R_B), .LOAD_POLE_A(LOAD_POLE_A), .LOAD_POLE_B(LOAD_POLE_B),
        .LOOP_A(CM_LOOP_A), .LOOP_B(CM_LOOP_B), .LOOP_POLE_A(CM_LOOP_POLE_A), .LOOP_POLE_B(CM_LOOP_POLE_B),
        .STEP(STEP)
    ) first (.step, .column_a, .column_b, .out_a, .out_b);

    cbia #(.GAIN(CBIA_GAIN), .POLE(CBIA_POLE), .COMMON(CBIA_CM), .COMMON_TAU(CBIA_CM_TAU), .STEP(STEP))
        subtractor (.step, .in_a(out_a), .in_b(out_b), .out);
endmodule
