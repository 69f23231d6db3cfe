# Real-number model of the signal path

The model follows one site from its electrodes to the CBIA output in small signal. Each path is the electrode coupling, the SC high-pass, the input device's gm behind the column node's pole, the 1:4 mirror with its pole and the output load with its pole. The bleeds' common-mode loop takes back a share of the mean column current ahead of both mirrors. The CBIA is a differential gain behind one pole and a common-mode gain that rises with frequency.

The interface is the one the benches use. Two 106 pF electrodes hang from a common cleft node, a seal ties the cleft to the bath, the common tone or the seal's noise sits in series with the seal, and a signal source sits in series with electrode A. Behind each electrode the gate has its own capacitance and conductance, and with the clock running the SC resistor to vref.

## Equations

With electrode capacitance Ce, gate capacitance Cg, gate conductance G (gate leakage plus 1/R_sc when switching), k = Ce / (Ce + Cg) and Cs = Ce Cg / (Ce + Cg):

| Node | Equation |
|---|---|
| gate | (Ce + Cg) dg/dt + G g = Ce d(far)/dt, far = cleft (+ signal on A) |
| cleft | (Csa + Csb) dx/dt = (bath − x) / R_seal − Csa ds/dt − ka Ga ga − kb Gb gb |
| column | i = gm g / (1 + s / ω_column) |
| first stage | out = R_load / (1 + s / ω_load) · M / (1 + s / ω_mirror) · (i − L / (1 + s / ω_loop) · (ia + ib) / 2) |
| CBIA | out = A_d / (1 + s / ω_d) · (out_a − out_b) + (A_cm + s τ_cm) · (out_a + out_b) / 2 |

Every pole is stepped exactly for an input held over one step, and the gates' leak through the seal is solved together with the cleft, so the 5 us step of the audio-band records stays stable.

## Parameters

The model bench (`bench/model.tcl`) takes every parameter from block runs at the corner it runs at, and writes them into a package `corner` that the model imports.

| Parameter | Block run |
|---|---|
| gate_c, gate_g | gate admittance at 1 MHz, each electrode driven alone |
| gm, gm_pole | column current over gate voltage at 1 MHz |
| load_r, load_pole | first-stage output impedance at 1 MHz, current into out_a and out of out_b |
| mirror, mirror_pole | first-stage transfer over the output impedance |
| cm_loop, cm_loop_pole | share of the mean column current taken back, from both drives |
| cbia_gain, cbia_pole, cbia_cm, cbia_cm_tau | CBIA output against out_a and out_b, from both drives |
| sc_r | SC resistances from the cutoff deck, shortened to two clock periods |

The AC runs hold site 0 selected with code 16 and both SC switches open at the gate, as the reject deck holds it when its clock stops. Because each transfer is fitted at 1 MHz, the model is exact there and approximate away from it, except for the interface and the SC high-pass, which are written from the circuit.

## Records

`bench.sv` writes three records. The tone record repeats the reject deck's sequence at a 1 ns step with the SC switches open: 1 mV at 1 MHz on electrode A from 0.5 us to 3.5 us, then on the bath. The noise record drives the bath with the seal's 4kTR at the corner's temperature, a Gaussian sample held for each 5 us step from a fixed seed, with the SC resistors running. The gain record puts 1 mV at 1 kHz on electrode A and refers the noise to the input.
