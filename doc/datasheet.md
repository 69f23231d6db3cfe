# Limscan datasheet

Limscan reads one half column of 200 electrode sites. Each site has two electrodes on a common cleft,
and each electrode drives its own common-source device (MA on electrode A, MB on electrode B). The
channel selects one site every 500 ns, amplifies both device currents, subtracts them and samples the
difference. Electrode A sees the neural signal and the interface noise, high-passed at 300 Hz.
Electrode B sees the same interface noise, high-passed at 6 kHz. Above 6 kHz the two paths carry the
same noise, so it cancels in the difference. This is the two-path asymmetric high-pass technique of
"A Scalable Readout IC Based on Wideband Noise Cancelling for Full-Rate Scanning of High-Density
Microelectrode Arrays" (section III).

## Operation

A slot is 20 cycles of the 40 MHz clock (80 in low-power mode). At the start of a slot ctrl selects the
next site onto the column lines and pre-selects the one after it onto the dummy line, so that its
devices leave triode one slot before they reach the column. The first stage holds both column nodes
near 0.4 V with a regulated cascode, mirrors each path's current four times into a 30 kOhm load, and
holds the common mode of the two outputs near 0.25 V by moving both bleed currents together. That loop
reads a copy of each mirror's input device into a resistor of twice the load, ahead of the output
pole, so it follows the step in mean column current from one site to the next within the slot, and the
bleeds feed the mirror inputs rather than the columns, so a site that draws less than the bleed never
lifts its column. The CBIA
amplifies the difference about six times. One sampling capacitor per side tracks the CBIA output through a
unity follower while the other, holding the previous slot, drives outp and outn through a second
follower. The tracking capacitor opens 25 ns before the end of the slot, and the comparator is then
strobed on out_a and out_b to serve the offset search. The read switches swap 50 ns earlier, at 425 ns
(1.925 us in low-power mode), while the capacitor about to be held still tracks. The output follower's
input is then charged by the tracking buffer and not by the held capacitor, which would otherwise keep
a share of the previous pixel. So outp and outn carry the previous slot's sample from the start of a
slot until 425 ns, and the ADC must sample inside that window (the benches sample at 400 ns).

The SC resistors switch at 10 MHz in both modes (25 ns phases with 25 ns gaps). Their phases come from
falling-edge registers and every other control line from rising-edge ones, so no select, sample or
strobe edge coincides with an SC edge. Each of the four phases is driven by one sg13g2_inv_16 at the
near end of the half column, beside the first stage, into a 4 mm phase line of 2 um Metal3 that
carries the switch and dummy gates of all 200 sites (225 Ohm and 1.5 pF of wire in the column
model). The far-end pulses reach the full supply within their 25 ns phase at every corner. The
cutoffs depend on that, because with vref near 0.33 V only the NMOS half of each SC switch
conducts.

After reset ctrl holds both SC phases high (fast settle), waits with ready low, and then runs the
offset search: in calibration frame k every site tests bit 4 - k of its 5-bit code with a half step
added, and keeps the bit when the comparator still finds out_a above out_b. Each site then reads with
the code nearest to zero offset. A rising edge on cal, or a change of lp, starts a new calibration at
the next frame boundary; neither shortens the settle wait.

In low-power mode (lp high) each input device keeps finger 0 alone, at the same current density and
the same vref, so gm falls fourfold, while the first-stage load rises to 120 kOhm and the CBIA's
resistors grow four times, which keeps the gain.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.08 V to 1.32 V |
| vddd | supply | logic and line drivers |
| vss | supply | ground |
| clk | in | 40 MHz |
| rst_n | in | asynchronous reset, starts the fast settle, the settle wait and calibration |
| lp | in | low-power mode, 2 us slots |
| cal | in | a rising edge starts a new calibration |
| outp, outn | out | held differential sample of the previous slot, from the start of a slot to 425 ns (1.925 us in low-power mode), for an ADC input of up to 50 fF |
| ready | out | calibration done and the held sample is valid |

## Logic parameters

| Parameter | Product | ngspice benches | Meaning |
|---|---|---|---|
| PIXELS | 200 | 3 | sites in the half column |
| FAST_CYCLES | 400 (10 us) | 0 | fast settle after reset |
| SETTLE_CYCLES | 640000 (16 ms) | 0 | settle wait before calibration |

While reset is low, ctrl keeps site 0 on the column and site 1 on the dummy line, and both sampling
capacitors track, so the first stage holds its working point before the first slot. The benches find
their operating point in that state, with every gate at vref and every cleft at the bath, which is
where the product stands after its settle wait, so they use neither fast settle nor settle wait.
After a change of lp, ctrl runs one dummy frame before it calibrates, so the DAC reference has
settled to the new mode before the first decision.

The logic bench (`bench/logic.tcl`) runs ctrl in Icarus around the trim part of the model
(`model/trim.sv`), which gives each site an offset, the DAC step of its temperature and a comparator
with a small offset. One run keeps every product value above and 200 sites, with offsets from
-420 mV to +420 mV, a cal edge and a trip to low power during the wait, and a recalibration in
low-power mode. Two short runs of 12 sites, at 0 C and 70 C, send cal edges and mode changes into
every phase of the sequence. The bench compares each clock with a frame-by-frame prediction of the
sequence: the order of fast settle, wait and calibration, the slot lengths, sel, pre and the
ping-pong switches, the SC phases and their edges, and each site's final code, which must be the
nearest one. In its run the product wait lasted 16.09 ms, because calibration starts at the first
frame boundary after the counter runs out. The reset test holds rst_n low with every input unknown
and counts the output bits that stay unknown in reset and after release.

## Performance

Every figure is judged by the sign-off command against the specification's limits, over the corners
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), slow_hot (ss, 1.08 V, 70 C) and fast_hot
(ff, 1.32 V, 70 C). The figures below come from the site and the first stage extracted from their
layouts (capacitance only) and every other block as a schematic with estimated wire loads.

| Figure | typical | slow_cold | slow_hot | fast_hot | Run |
|---|---|---|---|---|---|
| Channel gain, 2 mV step, at the pins (V/V) | 106.0 | 104.2 | 94.7 | 95.2 | scan |
| 1 % settling on the tracking capacitor (ns) | 195 | 328 | 267 | 269 | scan |
| Analog power, full rate (mW) | 0.283 | 0.140 | 0.226 | 0.675 | scan |
| Crosstalk into the next site's sample (%) | 0.49 | 0.20 | 0.11 | 0.20 | scan |
| Common-mode gate kick at pre / at sel (mV) | 30.8 / -0.6 | 23.0 / -0.5 | 31.0 / -0.7 | 46.0 / -0.7 | scan |
| Quiescent out_a / out_b (mV) | 220.8 / 219.2 | 198.9 / 198.4 | 253.3 / 252.8 | 260.1 / 259.8 | scan |
| vref (mV) | 314.6 | 337.3 | 330.3 | 321.8 | scan |
| Low-power 1 % settling (ns) | 674 | 937 | 787 | 525 | scan_lp |
| Low-power gain (V/V) | 110.4 | 108.9 | 98.4 | 58.5 | scan_lp |
| Analog power, low-power mode (mW) | 0.102 | 0.050 | 0.080 | 0.242 | scan_lp |
| vref before / after the mode change (mV) | 314.6 / 314.4 | 337.3 / 337.3 | 330.3 / 330.2 | 321.8 / 321.6 | scan_lp |
| 1 MHz common-tone rejection, seals 1 / 5 / 10 MOhm (dB) | 50.6 / 52.7 / 53.7 | 48.7 / 50.3 / 51.2 | 47.7 / 49.4 / 50.4 | 50.3 / 49.8 / 47.9 | reject |
| The same, worst of 16 mismatch samples (dB) | 41.6 | | | | reject |
| 300 Hz / 6 kHz cutoffs, site beside its phase drivers (Hz) | 359 / 6118 | 382 / 6697 | 384 / 6701 | 343 / 5546 | cutoff |
| 300 Hz / 6 kHz cutoffs, site at the far end of the phase lines (Hz) | 352 / 6103 | 365 / 6686 | 370 / 6689 | 344 / 5533 | cutoff_far |
| Far-end phi1 / phi2 pulse height (V) | 1.20 / 1.20 | 1.08 / 1.08 | 1.08 / 1.08 | 1.32 / 1.32 | cutoff_far |
| Input-referred noise, 1 kHz to 2 MHz (uV) | 30.0 | 33.8 | 37.4 | 29.2 | noise |
| Smallest phase margin (deg) | 53.2 | 55.2 | 54.6 | 51.3 | loops |
| Bias start-up after a 10 us ramp (us) | 8.6 | 8.9 | 9.1 | 8.4 | startup |
| Trim residual, worst of six cases (mV) | 11.8 | 6.3 | 10.4 | 12.2 | trim |
| Trim DAC step / reach above code 16 (mV) | 24.7 / 372 | 22.3 / 335 | 27.2 / 408 | 24.1 / 366 | trim |
| Gate drift during a trim run (mV) | 0.22 | 0.26 | 0.23 | 0.13 | trim |

Figures from the clean-clone sign-off run of commit 0547cf9, read from each run's log, except the
far-end pulse row, which is from commit 9b7a71f and was not read again. The crosstalk row gives the
share of site 0's step that appears in site 1's next held sample at the pins. The settling row is
judged against the step from site 1's last value on that capacitor to site 0's new one, 188 mV to
213 mV. The full-rate power at fast_hot is above 0.6 mW; the specification binds power at typical
only.
The phase-margin row covers the CBIA's balancing loops in differential and common mode and its
output common-mode loop. The common-mode balancing loop is compensated by 4 pF on R1's midpoint, which
the differential signal does not see. The channel's cutoff
decks read the low cutoff high because Magic's extraction misreports the shorted dummies' junctions on
the SC capacitor node (`signoff/pending`). `make site_cutoff`, which leaves those junctions to the
model, reads 287.8 Hz to 317.7 Hz on the drawn site beside its drivers and 288.7 Hz to 304.4 Hz at the
far end of the phase lines.

The first stage reaches 365.6 / 353.1 mV of out_a - out_b up / down with path A alone and
352.4 / 353.6 mV split over both paths at slow_cold, and at least 462 mV at slow_hot and 489 mV at
fast_hot, before its lower output comes within 30 mV of ground, at a slope of 16.9 V/V at slow_cold
and 16.6 V/V at fast_hot (make range, front end with static logic, schematic, commit 40e3b5b). The
plot below is drawn by doc/range_first_plot.py from those runs.

![First-stage transfer against gate offset at slow_cold and fast_hot](range_first.png)

The chain from out_a - out_b to outp - outn carries +-78 mV at slow_cold, +-76 mV at slow_hot and
+-77 mV at fast_hot in full rate, and +-78, +-78 and +-74 mV in low-power mode, within 1 % of its gain
of about 6 (make range, schematic, commit 40e3b5b).

## Model

The real-number model (`model/`, SystemVerilog in Icarus) follows one site from its electrodes to
the CBIA output in small signal. Each path is the electrode coupling onto its gate, the SC high-pass,
gm behind the column node's pole, the 1:4 mirror and its load with their poles, and the bleeds'
common-mode loop taking back a share of the mean column current. The CBIA is a differential gain
behind one pole and a common-mode gain. `model/README.md` gives the equations and where each
parameter comes from.

The model bench (`bench/model.tcl`) runs at each corner. Three AC runs of site 0 and the column
blocks at 1 MHz, each from its own operating point, and the cutoff deck shortened to two clock
periods give every parameter. The model then repeats the reject deck's measurement, and the reject
deck itself runs on transistors at a 1 MOhm seal beside it. A 164 ms record of the 1 MOhm seal's
thermal noise through the model, with the SC resistors switching, gives the residual from 300 Hz to
6 kHz referred to electrode A.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Model rejection, 1 MHz common tone (dB) | 49.8 | 48.3 | 47.2 | 50.1 |
| Transistor rejection, same corner and seal (dB) | 50.6 | 48.7 | 47.7 | 50.3 |
| Residual seal noise, 300 Hz to 6 kHz (uVrms) | 5.1 | 4.9 | 5.5 | 5.3 |

Figures from the clean-clone sign-off run of commit 2c25f64. The model's own rejection has a row of
its own at the specification's 20 dB, so that a circuit slip carried into the block runs fails
there. A bench run costs about 2.2 CPU-minutes, of which the transistor reject run is about 1.2.

## Logic implementation

ctrl with 200 sites goes through the kit's stock OpenROAD flow at the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty corners with a 5 % derate on cells and nets (`bench/flow.tcl`). In the
clean-clone run of commit cf9601f the routed block had no routing, antenna or DRC violation, a worst
setup slack of 2.98 ns and a worst hold slack of 0.088 ns. Every output must settle 7.5 ns before the opposite clock edge, so that
no select, sample or strobe edge meets an SC phase edge at the far end of its line. cmp gets 15 ns
after the rising edge, because the strobe that starts the decision leaves on one rising edge and
ctrl reads it on the next. The utilisation is 20 % and the placement density 0.3, because on this kit
the detailed router's time grows with the pins crowded on Metal2 far more than with the area. The
DRC leaves out the density rules, which a block with room between its cells can't meet before the
chip's fill. The run costs 10 to 21 CPU-minutes on one thread, depending on the machine's load, and
most of it is detailed routing.

## Layout

The site and the first stage are drawn by KLayout scripts (`layout/site.py`, `layout/first_stage.py`)
from the kit's PCells, pass the kit's DRC deck with no error and match their schematics in LVS. The
channel's sign-off simulates both from their extracted netlists (capacitance only).

| Block | Width | Height | Area | Matching |
|---|---|---|---|---|
| site | 50.5 um | 20 um along the column | 1,011 um2 | the fingers of MA and MB in the order A B B A B A A B about one centre, the always-on fingers in the middle; each SC capacitor beside its own switches and dummies |
| first_stage | 240.3 um | 342.2 um | 82,226 um2 | both mirrors and the eight load segments interleaved A B B A A B B A about one centre, the 41 DAC units paired about the array's centre, column amplifiers and bleeds mirrored about the block's axis |

The site keeps the 20 um pitch of the column wire model (4 mm for 200 sites) and abuts along the
column, so its Metal3 columns make the column's lines. The four phase columns are 2 um wide at 0.5 um
spacing and run under capacitor B's vss plate, where the rest of the site leaves Metal3 free. Each input finger is four gates of 1.06 um by 3 um. In the first stage, the common-mode loop's
nets run at three times the routing pitch, because on the common pitch their wiring took 12 degrees of
the loop's margin in low-power mode at fast_hot.

![Site layout](site_layout.png)

![First-stage layout](first_stage_layout.png)

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| scan | whole channel, three sites and 197 idle ones, ctrl co-simulated: calibration, then frames with steps of 2 mV and 1 mV on the A electrodes of sites 0 and 2, and none on site 1, the site read for crosstalk; the clock is stopped in site 0's third slot so that its tracking capacitor settles fully | gain_vv (pins), settle_ns (tracking capacitor, from the select edge, 1 %), power_mw, kick_pre_mv, kick_sel_mv, out_a_mv, out_b_mv, xtalk_pct, code of each site |
| scan_lp | whole channel with ctrl scanning two of its three sites (the third rests with the idle ones): full-rate calibration, lp raised inside the first trimmed frame, a dummy frame and recalibration in low-power mode; a 2 mV step on site 0 lands after its last decision, and the clock stops in its first trimmed slot, where the step settles and is then taken back | settle_ns, gain_vv (tracking capacitor), power_mw, switch_error_ns, vref_before_mv, vref_after_mv, out_a_mv, out_b_mv, codes at both rates |
| reject | site 0 held selected by a stopped clock, a 1 MHz tone on electrode A alone and then common to both, each read over two periods after one of settling and normalised to the tone at gate A | rejection_db at seals of 1, 5 and 10 MOhm, and over 16 mismatch samples |
| cutoff | the SC resistors of one site with their own switches, the equivalent resistance from the mean current over ten periods, and the gate offset at which the pumped charge balances it | fc_low_hz, fc_high_hz, offset_a_mv, offset_b_mv |
| noise | .noise of the whole channel with site 0 selected and the SC resistors as 1/(fC) resistors, seals noiseless; the figure is printed only when ngspice's total agrees within 2 % with the bench's own band integral of the spectrum | vin_uvrms, 1 kHz to 2 MHz, input-referred; each device's share in noise_shares.txt beside the run |
| trim | command bench on the channel's front end (sites, column, references, first stage, comparator and ctrl): probes each path with 3 mV at its own site, then runs six cases of 300 mV to 315 mV before trim (split over both paths, on path A alone and on path B alone) in two groups of three with alternating signs, each placed from the fits and checked in frame 0 of its full run, with at most one correction; ctrl then calibrates and the residual is read in the first trimmed frame. The DAC's step and reach come from operating points of the front end at codes 0, 16 and 31 | residual_mv, pretrim_mv, cm_after_mv and cm_low_mv for each case, gate_drift_mv, dac_step_mv, dac_range_mv, cpu_min |
| loops | loop gain of the regulated column, the common-mode loop, the sampling buffer, and the CBIA's balancing loops in differential and common mode and its output common-mode loop, each CBIA loop on a closed and an open copy of its own, each fed from the bias block at full rate and in low-power mode; the first stage's loops from one chain through S-parameter ports | pm_min_deg and one margin a loop and mode |
| startup | bias from zero under a 10 us supply ramp | start_us |
| cutoff_far | two sites at the far end of the column model's phase lines, each line driven by sg13g2_inv_16 at its near end from ctrl's phase waveforms with 80 ps edges, 201 sites on one vref from pixref, gates held 3 mV either side of vref through a 1 ms filter, equivalent resistance from the mean current over ten periods | fc_low_hz, fc_high_hz, phi1_far_max, phi2_far_max, offset_a_mv, offset_b_mv |
| cutoff (site configuration) | the drawn site alone, extracted, its SC resistors switched by the kit's buffers, vref from a 0.33 V source through 15 kOhm and 65 pF | fc_low_hz, fc_high_hz, offset_a_mv, offset_b_mv |
| model | three AC runs of site 0 and the column blocks at 1 MHz and a short cutoff deck give the model's parameters; the model repeats the reject measurement, the reject deck runs on transistors at 1 MOhm, and the model runs a 164 ms seal-noise record | rejection_error_db, rejection_db, transistor_rejection_db, seal_residual_uvrms, each parameter |
| flow | ctrl with 200 sites through the kit's stock OpenROAD flow (slang front end, slow and fast Liberty corners, 25 ns clock, 5 % derate), then the kit's KLayout DRC deck without its density rules, and an OpenROAD session on the final database with the flow's parasitics for each corner's slack and the antennas | violations, setup_slack_ns, hold_slack_ns |
| logic | ctrl in Icarus around the trim model: the product run with 200 sites and the 16 ms wait, two short runs at 0 C and 70 C, and the reset test with every input unknown | failures, checks, unknown_outputs |
| loops (first-stage configuration) | the drawn first stage alone, extracted, with its bias currents from bench sources at the bias block's values, the column of the channel and the CBIA and comparator as loads; every column, dummy-line and common-mode loop in both modes, read through S-parameter ports on one chain | pm_min_deg and one margin a loop and mode |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the switched-capacitor
resistors stand in as resistors that carry the same 4kT/R below half the clock frequency. In
noise_shares.txt each device's input-referred total is right (their squares add up to the figure),
but one component line of each OSDI device, PSP's idid and r3_cmc's body thermal noise, carries the
device's output-referred total instead of its own value, so devices are ranked by their totals.
