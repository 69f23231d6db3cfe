# Design failures

Each entry is a place where the plan or a first circuit failed in simulation, with its cause and
the fix that the design now carries.

## vref sits at 0.38 V to 0.48 V, not 0.55 V to 0.75 V

The lv NMOS threshold is low, so a site finger sized for 22 uS at 2.5 uA needs only 0.43 V of gate
voltage at typical. At that level the PMOS half of each SC transmission gate is nearly off (1.5 MOhm
at slow_cold), and the NMOS alone sets the switch resistance. The NMOS was widened to 3.5 um for
4.5 kOhm at slow_cold, and its junctions, about 40 % of path A's 20 fF, are counted in the switched
capacitance. Path A is centred at 19.7 fF at typical so that the corner spread of those junctions
stays inside the 15 % window (cutoff bench, all four corners).

## vref noise of 20 nV/rtHz from 300 Hz is out of reach within 10 uA

One replica finger has 530 nV/rtHz of flicker noise at 300 Hz and a thermal floor near 24 nV/rtHz,
and vref can't be filtered in band, because it also carries the gate leakage of 200 sites. The
replica became nine series strings of three fingers (86 um2 of gate) behind a large degenerated
mirror, which gives 4.0 uVrms to 4.6 uVrms from 300 Hz to 6 kHz over corners (scratch noise run of
pixref, schematic). The plan's per-hertz budget is replaced by that integrated figure. The stack
costs about 2 mV of vref, so each site device runs 10.25 uA instead of 10 uA.

## A passive filter on the pixref mirror gate did nothing in band

A 1 MOhm rhigh and 2 pF were meant to filter the bias current noise at 80 Hz, but the corner came out
at 73 kHz, because of a factor of 1000 slipped in the hand calculation. The filter was removed, so
noise from the bias sink reaches vref through about 44 kOhm.

## The SC switches pumped vref down by 74 mV

In the first whole-channel run (scan, typical, schematic) vref fell from 429 mV at the operating
point to 355 mV within 1 us of the SC clock starting. Every phase edge dumped the channel charge and
edge feedthrough of 400 NMOS switches into vref, which had only 2 pF against 80 pF of column SC
capacitors. The gates, held by 5 MOhm and 250 kOhm SC resistors against 106 pF electrodes, stayed
behind, so every site device ran 60 mV to 130 mV above vref, and path B drifted back faster than path
A, which gave a differential drift of about 5 mV/us at the first-stage output and a false gain. Every
switch now has half-size dummies on the opposite phase at both sides, path A's switches are narrowed
to 2.2 um with both capacitors re-centred, and vref carries 40 pF. vref now stays within 0.3 mV of its
unswitched value and the gate drift is below 0.02 mV/us (scratch vref bench with 200 sites, typical,
slow_cold and fast_hot, schematic).

## The operating point left the gates off vref

With every co-simulation bridge low at the operating point, only the PMOS halves of the SC switches
were on, and at a vref of 0.43 V they barely conduct, so the operating point fell back to a transient
one with the gates wherever it left them. The SC phase lines are now driven by inverters from the
opposite register output, which is the same function, and at the operating point the NMOS halves are
on and the gates sit at vref.

## The operating point fails at slow_cold

Every whole-channel deck (scan, scan_lp, reject, noise) stopped at slow_cold with "Transient op
failed, timestep too small", and at the other corners it reached its operating point only by
source stepping or not at all. Three causes were found with cut-down decks of the same netlists.

- ngspice runs a d_cosim model only once time advances, so every ctrl output reads 0 at the operating
  point. The channel was solved with no site on the column, in low-power mode and with both sampling
  capacitors floating: the column nodes rose to vdda and the first stage sat dead.
- The node sets inside bias and first_stage held several nodes 50 mV to 100 mV off their solution.
  With them, Newton failed even from the exact solution of a cut-down first stage; without them it
  converged in a few iterations.
- The drains of fingers whose switches are all open, and the held sampling capacitors, have no DC
  path, which left the matrix near-singular whenever the logic state opened them.

ctrl now keeps site 0 on the column, site 1 on the dummy line and both capacitors tracking while reset
is low, and the decks hold those reset levels on ctrl's outputs for the operating point through a
power-on pulse in bench/include/logic.inc. The node sets are gone from the subcircuits, and the
simulator options give every node 1 TOhm to ground (rshunt). The whole-channel decks now start from
the live working point by source stepping at every corner; the direct iteration and gmin stepping are
skipped there, because they fail after about a minute each (scan, reject and noise at slow_cold and
typical, schematic).

## The column devices cannot meet a 20 uV noise share

Every column current source has a noise conductance of roughly its current over the headroom it
has, and 1.08 V leaves about 0.68 V above the column, so bleed, mirror and DAC sources together give
about 30 uV input-referred at slow_hot against the plan's 20 uV, and the site devices about 35 uV
against 27 uV plus 12 uV (scratch first-stage noise run, slow_hot, schematic). A larger bleed
resistor and longer DAC devices lowered it only a little and broke the bleed headroom at fast_hot and
the DAC step at slow_cold, so they were taken back. The split of the column current needs another
look, and the noise row stays open.

## The DAC step window had no margin

The plan's window (at least 19.4 mV at 0 C for the +-300 mV range, at most 24.6 mV at 70 C) left no
room for process, which adds about 4 % at fast_hot and takes about 3 % at slow_cold through the
weak-inversion slope. The step is set to 20.2 mV at slow_cold for the range, which makes it 26.8 mV at
fast_hot, where the half-step quantisation is +-13.4 mV against the plan's 12.3 mV.

## The PTAT sinks were 1.4 to 1.8 times off

In this kit the weak-inversion drain current moves about 10 % per 100 mV of drain voltage, so the
PTAT reference and its sinks depended on their drain levels, differently at each corner. The PTAT
core and its sinks are now cascoded, with the cascode gate taken from the PTAT branch itself.

## The first common-mode loop had 21 degrees of margin

The output pole, the mirror pole and the column loop all sat near the crossover. The loop now has
0.6 uA tails and 1.5 pF of compensation with a zero from a 34 kOhm resistor (loops, 72 to 90 degrees
over the corners, schematic).

## The low-power bleed collapsed both outputs

A single bleed sized for 15 uA at fast_hot needed a gate above the common-mode amplifier's output
range at the 1.6 uA of low-power mode, so both outputs fell to about 0 V (scan_lp, typical, schematic,
where out_a and out_b sat near 2 mV and 6 mV, and settling took 2004 ns). Each bleed is now four equal
segments, and lpb parks three of them at vdda through a transmission gate on a gate line shared by both
paths. The segment left on carries the low-power current at the full-rate density, with vbl within
5 mV of its full-rate level (cut-down first-stage deck, four corners, schematic), and scan_lp at
typical reads out_a and out_b at 232.5 mV and settles in 425 ns.

## The column amplifiers keep their current in low-power mode

Quadrupling their resistor in low-power mode lowered the column by about 100 mV, which took 7.6 % of
the site gm at fast_hot. Splitting xma into switched finger strings kept the level but dropped the
full-rate column loop to 48 degrees at fast_hot (scratch copies, cut-down deck and loops, schematic).
The three amplifiers keep about 2.1 uA each in both modes, about 6 uW of low-power power at typical.

## The CBIA lost 5 % to 12 % of its gain in plain NMOS mirrors

The kit's lv NMOS has an intrinsic gain of only about 15 to 50 at any length. The follower sinks are
now cascoded, the shunt and output copies use regulated cascodes, the PMOS output sources are
cascoded, and R2/R1 is 10.33 to absorb the remaining 1 % to 3 % (scratch CBIA runs, 9.77 to 10.17 over
corners, bias and mode).

## A bare StrongARM missed both offset and kickback

Its latch offsets reached the input almost one to one (sigma 2.3 mV), and its tail kicked 65 fC,
about 95 mV, onto out_a and out_b. A static PMOS preamplifier with resistor loads (gain about 10) now
stands in front, for about 4 uA.

## ngspice drops .meas ac results next to a .op

With a .op and a .ac in one batch deck, ngspice evaluates the .meas ac lines on the operating-point
plot and prints nothing, and a .meas on vdb() or vp() needs its node saved. The loops deck runs the
.ac alone and every fragment saves its own nodes.

## An untrimmed offset saturates the CBIA in the reject bench

A planted fault that built path B's mirror 1:3 was meant to fail reject at about 12 dB, but read
22.9 dB with the channel's gain to one electrode down from 140 V/V to 28 V/V (reject, typical, 1 MOhm,
schematic). The 25 % lower current of path B left about 60 mV between out_a and out_b, which the CBIA
multiplies out of its range, because reject holds the DAC at midscale. A doubled load capacitor on
path B, which leaves the operating point alone, moved reject only from 63.8 dB to 32.2 dB (same run),
so neither slip fails a reject row yet. The planted circuit faults are now a doubled SC capacitor on
path A (cutoff_low, 369 Hz at fast_hot) and a Miller capacitor drawn at a tenth of its value in the
buffer (stability, 18.5 degrees at typical), and reject is to run trimmed (listed as pending).

## Tcl read nan as a figure

The log reader of the command benches took `nan` for a number, because Tcl's `string is double`
accepts it, so a failed measure could have been judged as a value. Its test with a garbled log line
caught it, and the reader now takes finite numbers only.

## The CBIA lost its range at fast_hot

The 3 uA shunts swung by 2.25 uA at 45 mV of input, so their gates and the follower drains moved
non-linearly, and the chain carried only +-34 mV at fast_hot (make range, schematic). In low-power
mode the regulating amplifier's quartered current left shunt and copy near triode. The shunts now run
at 6 uA with half-size output copies and R2 doubled, the regulating amplifier keeps its current in both
modes, and the range is +-54 mV at fast_hot and +-49 mV at slow_cold. At slow_hot the top of the output
swing is still short, +-43 mV at full rate against +-45 mV.

## The loops deck spent four minutes on its operating point

Gmin stepping failed at every corner before source stepping succeeded, so one corner took about
340 s. The deck now goes straight to source stepping and takes under a minute.

## The trim deck left every SC switch half on

The trim deck released reset at 10 ns, before the first falling clock edge. Co-simulation does not
pass a reset edge at time zero, so ctrl's falling-edge phase register stayed unknown, every SC phase
line sat near 0.7 V from 38 ns on, and the injected gate offsets drifted. The slope runs then read 8.3
and -10.6 V/V from gate A and gate B although a DC sweep gives +-10.38 V/V at slow_cold and +-9.20 V/V
at fast_hot for both paths (trim, typical, and a DC sweep of the whole channel with static logic,
schematic). The deck now gives the clock one short pulse inside reset. The decks with a longer reset
(scan, scan_lp, reject) see falling clock edges while reset is low and were not affected.

## The common-mode loop lost the outputs' mean under an untrimmed offset

The common-mode amplifier took out_a and out_b on two half pairs in weak inversion, which clip at about
+-70 mV, and an output near ground held vbl under 0.41 V at slow_cold, since that input device's drain
cannot rise past its gate by more than a threshold. With +-15 mV split over the gates the mean of the
outputs sagged from 209 mV to 167 mV, and a one-sided -30 mV on gate A read -279 mV with out_a at
24 mV and out_b held at 0.30 V (DC sweep of the front end with static logic, slow_cold, schematic).
Trim placements then chased a transfer that folded back, and trim gave no figure at slow_cold. Two
1.2 MOhm rhigh with 96 fF bypass capacitors now average the outputs into one pair. The same sweep
holds the mean at 206 mV, reads -273 mV for -30 mV on gate A with out_a at 70 mV, and +-301 mV to
+-307 mV for +-15 mV split with the lower output at 56 mV or more. The resistors cost the differential
gain 2.4 % (scan gain 89.5 V/V at fast_hot against 91.7 before, schematic).

## The loops deck read the common-mode loop through the column injection

With the outputs tied by the common-mode sense, the column injection in the shared open copy reached
out_b, where the deck read the common-mode loop. The low-power common-mode loop then read a phase of
+143 degrees at its crossover and a margin of 323 degrees, which the formula could not tell from a
loop already past -180 degrees (loops, typical, schematic). Each first-stage loop now has its own open
copy, and a margin read past -180 degrees is taken as negative, with tests on three-pole loops of known
margin. The common-mode margins read 75.7 to 86.6 degrees at full rate and 57.0 to 68.5 degrees in
low-power mode.

## Calibration on transistors is slow

A whole-channel run through calibration is about 10.5 us of co-simulation at 40 s to 75 s of CPU per
microsecond, and the trim bench needed three of them a corner for its eight cases, about 50
CPU-minutes a corner (trim, typical, slow_cold and fast_hot, schematic). The back end behind the
first-stage outputs took half the cost of each time point while taking no part in a trim decision, and
a pulse clock's corners cost about ten time points an edge. trim now runs the channel's front end on a
sine clock, at about 25 CPU-minutes a corner with its placement runs. scan_lp costs about 30 at
typical for its five low-power calibration frames.

## Trim placements chased their neighbours

A case's offset before trim moves with the cases beside it in the slot sequence, so a case placed from
one run and re-placed in another group missed again (split +150 mV at typical read 140.9 mV after its
second placement, trim, typical, schematic). Each group of three now runs its own frame 0 until every
case sits within 2 mV, and its full run repeats those offsets, whose frame 0 is the same simulation.

## The channel gain follows the supply and the passives at crossed corners

At ff, 1.08 V, 70 C with bcs passives the channel gain read 81.9 V/V, and at ss, 1.32 V, 0 C with wcs
passives 116.4 V/V (scan, crossed corners, circuits of commit daedc43, schematic). The first stage
carries the loss: 8.24 from gate to out_a - out_b against about 10.6. The bias core's current moves
13 % to 16 % between 1.08 V and 1.32 V, and the site fingers' gm follows the core's 1/R only in part,
so gm times R_out tracks neither. The locked corners pair the low supply with wcs passives and the
high supply with bcs ones, which hides both. A core whose current does not follow the supply, with
the fingers at the core's inversion level, is the likely fix; it is not made yet.

## The CBIA's cascodes sit in triode at fast_hot

The CBIA stacks two NMOS under the shunt's Vgs, which is 0.27 V at fast_hot, while the pair needs
0.29 V, so xmkca and xmkcb sit about 40 mV into triode there, and xmqa and xmqb have 2 mV of
saturation margin at slow_cold (operating point of the noise deck, schematic). The gain and range rows
still pass at every corner. A shunt with a larger Vgs or a lower cascode gate would give both room;
it is not made yet.

## The held sample keeps 1.2 % to 1.4 % of the previous pixel

scan reads 1.2 % to 1.4 % of site 0's step in site 1's next held sample at every corner. A pair of
scan runs at typical with and without the step, identical up to it, gives the same first-stage and
CBIA outputs at the end of site 1's slot to 0.01 mV, while the held sample at the pins moves by
2.5 mV (scan, typical, schematic). So the memory is in the readout: at each swap the output
follower's input node, about 21 fF of wire, switch and gate, still carries the previous pixel's held
value and shares it with the newly held 1.5 pF capacitor. A follower for each held capacitor with
the swap after the followers, or much less capacitance on that node against the held one, would
remove it. The first of these, a follower for each held capacitor with the read switches between the
followers' outputs, reads 0.04 %, 0.22 % and -0.32 % at typical, slow_cold and fast_hot for 0.079 mW
more at typical (scan, schematic, commit e27dc33); it is recorded in the history and not taken yet,
because scan_lp, reject and the whole sign-off have not run on it.

With the drawn site and first stage the share had grown to 1.7 % to 2.2 % (scan, clean-clone run of
commit 8fa01ae). ctrl now swaps the read switches 50 ns before the tracking switch opens, while the
capacitor about to be held still tracks, so the tracking buffer charges the follower's input to the
new sample and the held capacitor gives none of its charge to it. The swap still comes 25 ns after
the ADC model's sampling instant.

The bench's figure then read 0.41 % to 1.05 % (clean-clone run of commit cf9601f). Paired scan runs
at each corner, identical but for site 0's step, put only -0.12 % to 0.08 % of that step into site
1's next sample. The rest was site 1's own change between the two frames, 0.9 mV to 2.0 mV at the
pins, after its own -1 mV step, which the figure took for crosstalk. Site 1 now has no step of its
own, and the figure reads 0.11 % to 0.49 % (clean-clone run of commit 0547cf9). Swaps 25 ns and 100 ns
ahead (the latter with the ADC model sampling at 350 ns) differed from the 50 ns one by at most 0.31 %
in the bench's old figure (scan, runs outside the sign-off), so the 50 ns swap was kept. Without that
step site 1 starts site 0's third-frame tracking capacitor from about 10 mV instead of -100 mV, so
the step that settle_full is judged against shrank from 283 mV to 317 mV to 188 mV to 213 mV, and
settle_full rose from 160 ns to 195 ns at typical and from 318 ns to 328 ns at slow_cold.

## The drawn wiring added 4 fF to capacitor A

The first extraction of the drawn site put 4.2 fF of wiring on the node of capacitor A, where the
schematic had estimated 0.3 fF, and the low cutoff read 315 Hz at typical and 331 Hz at slow_hot.
Most of it is the Metal1 bars and PCell strips of the two switch rows (their fringe to the substrate
and to the dummy gates beside them), and the rest is the strap, the Metal4 hop and the TopMetal1 lead
to the plate. Capacitor A was then moved over its own switch rows, with the TopVia1 island right on
the strap, which brought the wiring to 3.9 fF, and the MIM was shrunk from 1.98 um to 1.8 um a side
to give the 1 fF back. With the input fingers drawn as four gates of 1.06 um the site is 50.5 um
wide, and it switches 20.0 fF at typical and reads 291.1 Hz (fast_hot) to 314.6 Hz (slow_hot) over
the four corners (make site_cutoff, extracted).

Note that `signoff run signoff/site.toml` reads 344.8 Hz to 375.7 Hz on the same layout. Magic
writes a shorted dummy (drain equal to source) with its one diffusion node as two terminals, one
with no length and no area, and ext2spice fills that terminal in with the whole Metal1 area
and perimeter of the node the first time it meets the node. On the capacitor node this gives
as=3.962p ps=36.2u to a 1.1 um NMOS dummy and adds 3.6 fF to 4.1 fF. The figures above leave those
terminals to the model, as the schematic does. A lone dummy beside its switch extracts the same way
whether its diffusions are joined on Metal1 or on Metal2 or one of them is shared with the switch
(tests/cases/shorted_dummy.py, extracted with the Magic commands that signoff writes), so we found
no drawing of the dummies that avoids it. The row stays open with that reason, and make site_cutoff
stands in.

## Narrow site fingers let the column sources set the noise

With fingers of 1.06 um by 3 um at 2.5 uA (gm/Id about 9) the channel read 51.3 uV at slow_hot
(noise, schematic). The deck's device shares put 47 % of the noise power in the first stage (bleeds
17 %, DAC cells 9 %, the mirror inputs and their resistors 7 %), 15 % in the CBIA and 22 % in the site
fingers. Every one of those first-stage and CBIA sources reaches the input divided by the fingers' gm,
so trimming the sources one by one bought a few microvolts each (noise attempts 2 to 4). The fingers
are now 4.24 um wide at the same current, drawn as four gates of 1.06 um so that each still fits its
slice of the site. That raises gm/Id to about 15 and gm 1.7 times, so the first-stage and CBIA
shares fall by about 2.9 in power and the fingers' own thermal noise by 1.7. The gate reference's
replica is widened alike, and its decoupling moved from NMOS to PMOS gate capacitance, because vref
fell from about 0.43 V to 0.30 V and left an NMOS gate there near threshold. The CBIA's gain went
from 10 to about 6 to keep the channel gain near 100 V/V. The noise reads 33.1 uV at slow_hot and
27.2 uV at typical (noise, schematic), and the gain 93.1 V/V (slow_hot) to 105.2 V/V (typical)
(scan, schematic). The pre-selection kick at the gates grew from 21.0 mV to 31.1 mV at typical and
47.2 mV at fast_hot with the larger drain overlap.

## The drawn common-mode loop lost 12 degrees to its wiring

The first drawing of the first stage read 42.7 degrees for the common-mode loop in low-power mode at
fast_hot (loops_first_stage, extracted), and 54.6 degrees with every extracted wire capacitance
removed. The loop's nets (vbl, vcs and the sense resistors' taps) ran on the common routing pitch
beside the output and column nets. They now get three times the track pitch, and the compensation
capacitor sits beside path A, so the loop reads 45.9 degrees there, 52.0 at typical (loops_first_stage,
extracted), at the cost of 36 % more block area. The outputs carry 57 fF and 53 fF of extracted wiring
against the 20 fF that the schematic estimated.

## The drawn phase lines pumped charge into the electrodes

The drawn site drew a DC current out of its electrodes when its SC resistors switched, while the
schematic did not. The cutoff deck holds the electrodes 10 mV above and below vref and integrates
their charge over ten periods, and the mean of the two currents is the pumped current. It read
-6.4 nA on path A and -7.2 nA on path B at typical in the channel's deck on the extracted site,
against -0.04 nA and -0.01 nA on the schematic. Through the 5 MOhm of path A that is a gate offset
of about -30 mV, which the first stage multiplies by about 17. Both cutoff decks now print that
offset as offset_a_mv and offset_b_mv, the mean current times the path's own resistance from the
same run.

The cause was the wiring between each SC capacitor node and the phase lines. The capacitor strap
ran between the phi1b and phi2 columns on Metal3, over the jog of a phi1b dummy, and the Metal4 lead
to capacitor B lay right over the phi1b track. So ca saw 0.546 fF of phi1b against 0.176 fF of phi1,
and 0.431 fF of phi2 against 0.189 fF of phi2b, and cb much the same. When a switch opens, the edges
of a phase and its complement no longer cancel on the isolated node, and a fraction of a
femtocoulomb goes from vref to the electrode every cycle.

The phase columns now run beyond vref, away from the straps, in the order phi1, phi2, phi2b, phi1b
between vref and a vss shield, and the Metal2 tracks are nested in the same order. Each strap sits
between the jogs of a complementary pair, capacitor B's TopVia1 island sits on its strap level with
the middle of the tracks, and the electrode leads moved to Metal4. The capacitor node lost about
0.5 fF of wiring, so capacitor A grew from 1.8 um to 1.94 um a side. The couplings in the extracted
netlist, in fF:

| Node | phi1 | phi1b | phi2 | phi2b | Before: phi1, phi1b, phi2, phi2b |
|---|---|---|---|---|---|
| ca | 0.169 | 0.166 | 0.120 | 0.108 | 0.176, 0.546, 0.431, 0.189 |
| cb | 0.229 | 0.211 | 0.183 | 0.170 | 0.211, 0.573, 0.515, 0.268 |
| ea | 0.140 | 0.108 | 0.024 | 0.024 | 0.561, 0.078, 0.021, 0.058 |
| eb | 0.140 | 0.126 | 0.024 | 0.024 | 0.685, 0.102, 0.021, 0.055 |

The phase lines also need equal loads in pairs. A drawing with the columns beyond vref but in plain
order and without the shield left phi1 3.5 fF heavier than phi1b. It read under 1 mV in the site's
deck but +2.7 mV to +3.8 mV on path A in the channel's deck, whose vref is lower. The nested order
and the shield give 15.65 fF and 15.52 fF on phi1 and phi1b, and 17.77 fF and 17.79 fF on phi2 and
phi2b. The offsets in mV, path A then path B, come from the site's sign-off run, from make
site_cutoff and from the channel's cutoff bench through `signoff sim`:

| Run | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| site cutoff, extracted, before | -30.2, -1.83 | -26.8, -1.50 | -26.4, -1.50 | -33.9, -2.24 |
| site cutoff, extracted | -1.50, -0.17 | -1.00, -0.14 | -1.08, -0.15 | -0.75, -0.22 |
| make site_cutoff, before | -35.8, -1.85 | -31.8, -1.52 | -31.4, -1.52 | -39.7, -2.27 |
| make site_cutoff | -1.31, -0.17 | -1.36, -0.15 | -1.47, -0.15 | -1.98, -0.24 |
| channel cutoff, extracted site, before | -26.8, -1.77 | -24.4, -1.49 | -23.8, -1.48 | -30.1, -2.09 |
| channel cutoff, extracted site | -0.36, -0.13 | -2.18, -0.16 | -1.88, -0.16 | +2.22, -0.07 |

The site's deck holds vref at 0.45 V, the channel's deck takes it from pixref at 0.32 V to 0.34 V.
What is left on path A does not come from one coupling. With every extracted capacitance removed
the stand-in reads -0.40 mV at typical, near the schematic's -0.36 mV. In an earlier step 0.020 fF
of unequal coupling on ca gave 1.2 mV, so the 0.009 fF left now is worth about 0.5 mV. The channel's
deck reads -2.2 mV at slow_cold and +2.2 mV at fast_hot, just beyond the 2 mV aimed at.

Before the fix, the channel's benches, which start from the DC operating point, showed the gates
drifting apart by about 0.2 mV a microsecond during a run: every site's first-stage output moved by
about 2 mV a frame after calibration, which read as -2 % to -7 % crosstalk, slowed the 1 % settling
of the sampled output (286 ns at typical, 1693 ns in low-power mode at slow_cold) and left trim a
residual of 29.9 mV at slow_cold (scan, scan_lp and trim, extracted site and first stage, whole
sign-off run of commit 40e3b5b).

## Trim lost its placement at slow_cold

In the clean-clone run of commit f1237fb (extracted site with the balanced phase wiring), trim's
placement runs could not bring every case within 5 mV of its target in six short runs at typical
(split +300 mV stopped at 273.3 mV) and at slow_cold (three cases), so the bench gave no figure at
those corners. Its transfer runs
read 16.3 V/V from gate A but -8.6 V/V from gate B, with a curvature of -611 per volt on path B and a
baseline of 37.6 mV, and the secant steps swung between +224 mV and +1 mV. The same corner placed
every case in the run of commit 40e3b5b, whose path B read -8.2 V/V with a curvature of -440 per volt
and a 10.0 mV baseline. Path B's curvature at slow_cold, which the placement cannot follow, is not
traced yet, and the row stands in `signoff/pending`. slow_hot read 9.6 mV.

## The common-mode loop could not follow a one-sided neighbour

A one-sided offset moves the mean of the two column currents by half of it, and only the
common-mode loop can take that up, because the DAC steers current between the paths. At slow_cold a
site with about -17 mV on gate B, read after a site with +17 mV on gate B, held both first-stage
outputs near ground from 200 ns to the end of its slot and read -0.8 mV where about +330 mV was due
(the trim bench's front-end run, extracted blocks; with the schematic first stage -0.7 mV). Three
things added up. The loop's amplifier ran on 0.6 uA into 1.5 pF, so vbl slewed at about 0.36 V/us
where it had to move by 0.2 V to 0.3 V. The loop read the outputs' mean behind the 15 ns output pole,
which held its crossover down. And with a mirror empty, the surplus bleed charged about 3 pF of
column wire by up to 0.17 V, which then drained through the small difference between the site's
current and what was left of the bleed.

Faster amplifiers alone (four and eight times the tail, degenerated, half the capacitor) moved the
reading to between 0.2 V and 0.33 V but left path B's mirror empty for most of the slot. The loop
now reads copies of the two mirror input devices into four-segment load legs, so vcs sits at twice
the outputs' mean, ahead of the output pole, and high enough that vbl can rise to about 0.75 V and
turn the bleed nearly off at slow_cold. Its amplifier runs on twice ib_fs with each side degenerated
by an rhigh that grows fourfold in low-power mode, so the crossover falls with the mirror poles. The
zero resistor was halved, because above the old zero the amplifier's gain stayed flat at the
resistor and set the crossover near 7 MHz. The bleeds now feed the mirror inputs instead of the
columns. A site that draws less than the bleed then empties its mirror and pushes the bleed out of
saturation, but the cascode keeps the column regulated, and the mirror restarts as soon as the
loop has moved. Their resistors drop half of what they did, since their drains now sit at the mirror
gate, up to 0.87 V at fast_hot. The output sense resistors are gone, which gives back the 2.4 %
(full rate) and 9 % (low power) of gain that they cost.

In the same front-end run the columns now stay within 10 mV of their level through the change of
site, and the site after the +17 mV neighbour has recovered about 350 ns after its select at
slow_cold. It settles near +0.21 V rather than +0.33 V, because the bench holds its gate offsets
with a DC current into each gate: on path B that current and the SC resistor's 10 MHz charge packets
pull the pair's common mode, which floats on about 0.7 pF, some 18 mV below vref during the slot, and
the site's devices compress there. A mismatch offset in a real site draws no gate current. On that
version the loop margins on the schematic were 75 degrees (full rate) and 58 degrees (low power) at
slow_cold and 79 and 92 degrees at fast_hot (loops), and the noise at slow_hot was 36.6 uV (noise);
later changes to the loop's low-power degeneration, its capacitor and the bleed devices moved them
(the next note has the final margins). The drawn first
stage grew from 48,092 um2 to 82,226 um2, mostly in the row of sense-leg resistors and the larger
common-mode capacitor.

## The bleed left saturation at fast_hot once it fed the mirror inputs

With its drain moved from the column (0.4 V) to the mirror's gate, which sits at about 0.87 V at
fast_hot, each 1.5 um by 2.8 um bleed device had about 0.28 V across it at 3.75 uA and worked in
triode. Its conductance then took part of the signal current at the mirror input: the clean-clone run
of commit e15cad0 read gate-to-output slopes of 10.9 V/V to 11.6 V/V at fast_hot against about
16.5 V/V before, and the DAC reached only 260 mV from code 16 there (trim, fast_hot, extracted). The
devices are now 3 um by 1.4 um, the same gate area at four times the W/L, which keeps them saturated.
Their larger drains lowered the mirror pole and took the common-mode loop's margin to 42.8 degrees at
typical, so its capacitor grew from 36 um to 46 um square. With both changes the slopes at fast_hot
read 15.4 V/V to 16.5 V/V and the DAC reaches 366 mV (trim, fast_hot), and the smallest margins are
51.3 degrees in the channel and 56.0 degrees on the drawn first stage (loops, four corners). The
larger capacitor slows the loop in low-power mode, though: scan_lp at fast_hot reads 1873 ns against
1800 ns (scan_lp, fast_hot, extracted, commit bc7efec), where commit e15cad0 read 1123 ns, and the
row stands open.

## The far end of the SC phase lines passed path B from 3 kHz

The channel's cutoff deck and the site's own deck switch a site from the kit's buffers with no
column line, and the scan deck, which has the line, reads no cutoff. So nothing measured what the
phase lines do to a distant site. Each phase line was drawn as a 0.2 um Metal3 column through the
site, and the column model gave it the column wire's 3 kOhm and 1 pF, with the switch and dummy
gates of 200 sites (about 4 pF) on it. Driven by sg13g2_inv_16 at the near end, the far-end phi2
pulse peaked at 0.82 V of 1.08 V at slow_hot. With vref near 0.33 V the PMOS half of every SC
switch is off, and path B's 3.5 um NMOS switch had too little overdrive on that rounded 25 ns pulse
to move the charge of its 400 fF. The far-end site's cancelling path read 3154 Hz at slow_hot and
4917 Hz at slow_cold against 5100 Hz to 6900 Hz (cutoff_far, extracted site, commit 447e1fa). With
an ideal inverting source in place of each inv_16 it still read 4646 Hz at slow_hot (the same deck,
run outside the sign-off), so the line's resistance set it rather than the driver.

The site's phase columns, which abut into the lines, are now 2 um of Metal3 at 0.5 um spacing under
capacitor B's vss plate, and the column model gives each line 45 Ohm and 300 fF a section in place
of 600 Ohm and 200 fF. The far-end pulses now reach the supply at every corner, and the far-end site
reads 6103 Hz, 6686 Hz, 6689 Hz and 5533 Hz at typical, slow_cold, slow_hot and fast_hot
(cutoff_far, extracted site, commit 1b46575), within 0.3 % of the site beside its drivers. The
cutoff_far bench now holds both cutoffs at the far end at every corner.

The same lines fed trim's sites, which sit at the far end and in the middle of the column model,
where path B's resistor read up to twice its value. How that reached the residuals was not traced,
but the misses went with the lines. Just before the change
(commit 172738b) trim at slow_cold gave no figure, with three cases outside the landing window and
residuals of up to 22.6 mV. With the 2 um lines it reads 11.9 mV, 6.3 mV and 10.3 mV at typical,
slow_cold and slow_hot (trim, clean-clone CI of commit 9b7a71f).

## The CBIA's common-mode loops had 24 to 39 degrees of margin

The loops deck drove the CBIA's balancing loop differentially only, and no bench measured its output
common-mode loop. In common mode R1 carries no current, so each follower source sees only the
follower's 1/gm: the loop gain near the crossover is about twice the differential one and the pole
at the follower source is lower. Measured on closed and open copies of the CBIA (loops, schematic
CBIA, commit 826ea80), the common-mode balancing loop had 23.6 degrees at typical full rate and 26.3
degrees at fast_hot, the output common-mode loop 44.4 degrees at typical and 38.9 degrees at
fast_hot in low power. A 20 nA step into both shunt gates rang with 74 % overshoot at the follower
source (scratch deck of one CBIA at typical, run outside the sign-off).

R1 is now two halves with 4 pF of MIM on their midpoint, which the differential signal leaves still,
and which in common mode holds the midpoint above about 8 MHz, so both balancing loops cross over
alike. Node by node, added capacitance moved the output common-mode loop's margin most at cmg, so
the common-mode amplifier runs on twice the tail current with short diodes and short output
common-mode devices. loops now reads at least 53.4 degrees for every CBIA loop at the four corners
(schematic CBIA, commit 8fa01ae); in the same scratch deck the step overshoots by 28 %.

The midpoint capacitor carries a common-mode current whenever the CBIA's input common mode moves,
and its copies move the output common mode. In scan at slow_cold the output common mode swung by
about 80 mV in the slot after the select edge, and settle_full rose from 215 ns to 318 ns; the
common-mode amplifier's change alone read 222 ns (scan, slow_cold, extracted site and first stage,
runs outside the sign-off). A resistor of about 5 kOhm in series with the capacitor kept 54 degrees
in the gate-broken loop at typical and fast_hot; its settling run was not finished.
