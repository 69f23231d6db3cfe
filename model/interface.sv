// Electrode pair on a common cleft, sealed to the bath, with the gate loads behind the electrodes

`timescale 1ns / 1ps

module electrode_interface #(
    parameter real ELECTRODE = 106e-12,
    parameter real SEAL = 1e6,
    parameter real GATE_C_A = 350e-15,
    parameter real GATE_C_B = 350e-15,
    parameter real GATE_G_A = 0.0,
    parameter real GATE_G_B = 0.0,
    parameter real STEP = 1e-9
) (
    input  logic step,
    input  real  bath,      // common source in series with the seal
    input  real  signal,    // source in series with electrode A
    output real  cleft,
    output real  gate_a,
    output real  gate_b
);
    // electrode coupling and the series capacitance each electrode puts on the cleft
    localparam real COUPLING_A = ELECTRODE / (ELECTRODE + GATE_C_A);
    localparam real COUPLING_B = ELECTRODE / (ELECTRODE + GATE_C_B);
    localparam real SERIES_A = ELECTRODE * GATE_C_A / (ELECTRODE + GATE_C_A);
    localparam real SERIES_B = ELECTRODE * GATE_C_B / (ELECTRODE + GATE_C_B);
    localparam real SHARE_A = SERIES_A / (SERIES_A + SERIES_B);

    // high-pass of each gate: its capacitance with the electrode over its conductance to vref
    localparam real PI = 3.14159265358979;
    localparam real HIGH_PASS_A = GATE_G_A / (2.0 * PI * (ELECTRODE + GATE_C_A));
    localparam real HIGH_PASS_B = GATE_G_B / (2.0 * PI * (ELECTRODE + GATE_C_B));
    localparam real CLEFT_POLE = 1.0 / (2.0 * PI * SEAL * (SERIES_A + SERIES_B));

    localparam real DECAY_A = $exp(-2.0 * PI * HIGH_PASS_A * STEP);
    localparam real DECAY_B = $exp(-2.0 * PI * HIGH_PASS_B * STEP);
    localparam real DECAY_CLEFT = $exp(-2.0 * PI * CLEFT_POLE * STEP);
    localparam real LEAK_A = SEAL * COUPLING_A * GATE_G_A;
    localparam real LEAK_B = SEAL * COUPLING_B * GATE_G_B;

    // Each gate is (Ce + Cg) dg/dt + G g = Ce d(far)/dt, so g = k far + h with h a low-pass of -k far.
    // The cleft is (Csa + Csb) dx/dt = (bath - x) / R - Csa ds/dt - ka Ga ga - kb Gb gb, written for
    // w = x + share s, so that a step of the signal moves the cleft by charge sharing alone.
    // Every pole is stepped exactly for inputs held over the step. The gates' leak through the seal
    // is solved with the cleft in the same step: R G reaches 4 on path B, and taken from the step
    // before it made the 5 us records diverge.
    real rest_a = 0.0;      // h of each gate
    real rest_b = 0.0;
    real shifted = 0.0;     // w
    real leaked;

    assign leaked = LEAK_A * DECAY_A * (COUPLING_A * signal + rest_a) + LEAK_B * DECAY_B * rest_b;
    assign cleft = (DECAY_CLEFT * shifted + (1.0 - DECAY_CLEFT) * (bath + SHARE_A * signal - leaked)
                    - SHARE_A * signal)
                 / (1.0 + (1.0 - DECAY_CLEFT) * (LEAK_A * DECAY_A * COUPLING_A + LEAK_B * DECAY_B * COUPLING_B));
    assign gate_a = DECAY_A * (COUPLING_A * (cleft + signal) + rest_a);
    assign gate_b = DECAY_B * (COUPLING_B * cleft + rest_b);

    always @(posedge step) begin
        rest_a <= gate_a - COUPLING_A * (cleft + signal);
        rest_b <= gate_b - COUPLING_B * cleft;
        shifted <= cleft + SHARE_A * signal;
    end
endmodule
