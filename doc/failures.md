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

## Tcl read nan as a figure

The log reader of the command benches took `nan` for a number, because Tcl's `string is double`
accepts it, so a failed measure could have been judged as a value. Its test with a garbled log line
caught it, and the reader now takes finite numbers only.
