# Limscan

Limscan is the half-column readout channel of a high-density microelectrode array on IHP SG13G2. A
half column holds 200 sites, and each site has a mosaic pair of electrodes with one common-source
device each. Electrode A is high-passed at 300 Hz by a 20 fF switched-capacitor resistor and carries
the neural signal. Electrode B is high-passed at 6 kHz by a 400 fF one and carries only the wideband
part of the interface noise. The channel amplifies both paths in current mode and subtracts them, so
the sealing-resistance noise common to both electrodes cancels above 6 kHz while one pixel is read
every 500 ns (or every 2 us in low-power mode).

## Block diagram

```
 site n (x200)                     first_stage                        cbia            buffers and sampler
 ea --106p-- MA x4 fingers --sel-> col_a -> regulated node -> 1:4 -> out_a --+
   SC 20 fF to vref          pre-> dum (clamped)                 30k||500f   +-> x6 --> cb_p/cb_n -> follower -> ping-pong 1.5 pF
 eb --106p-- MB x4 fingers --sel-> col_b -> regulated node -> 1:4 -> out_b --+                         -> follower -> outp/outn
   SC 400 fF to vref                 bleeds on a common-mode loop, 5-bit DAC
                                     comparator on out_a - out_b -> ctrl (SAR, 5-bit code per site)
 bias: constant-gm core and PTAT reference       pixref: vref from a replica finger
```

| Block | File | What it does |
|---|---|---|
| site | `spice/site.spice`, `layout/site.py` | two four-finger input devices with drain switches to the column or the dummy line, two SC resistors; drawn, 50.5 um by 20 um |
| pixref | `spice/pixref.spice` | vref for the SC resistors, from a replica of the site fingers |
| bias | `spice/bias.spice` | constant-gm core with start-up, PTAT reference for the DAC, mode-switched sinks |
| first_stage | `spice/first_stage.spice`, `layout/first_stage.py` | regulated columns, 1:4 mirrors, bleeds into the mirror inputs on a common-mode loop that reads copies of the mirror inputs, loads, trim DAC, dummy-line clamp; drawn, 240.3 um by 342.2 um |
| cbia | `spice/cbia.spice` | current-balancing instrumentation amplifier of gain 6 |
| buffer | `spice/buffer.spice` | Miller two-stage op-amp, wired as four unity followers |
| sampler | `spice/sampler.spice` | two 1.5 pF capacitors per side, alternating track and hold |
| comparator | `spice/comparator.spice` | preamplified StrongARM with an SR latch, for the offset search |
| channel | `spice/channel.spice` | wires the column blocks; its front_end level, which trim runs alone, ends at the comparator |
| ctrl | `rtl/ctrl.sv` | slot sequencer, SC phases, ping-pong, settle wait and the five-frame offset search |

The design is described in `doc/datasheet.md`. The plan's review findings and the run that covers
each are in `doc/design_review.rst`, the design failures met so far in `doc/failures.md`, and the
attempts at unmet rows in `doc/attempts.md`.

## Results

The tables below are the specification tables of the sign-off runs of commit f1237fb (`bash .ci/run`
in a clean clone), at the corners typical, slow_cold, slow_hot and fast_hot. The site and the first
stage are simulated from their extracted layouts (capacitance only); every other block is a schematic
with estimated wire loads. The sign-off command labels such mixed figures "on the schematic". Rows that
are not met, and parts not built yet, stand in `signoff/pending` with their reasons. The datasheet
gives each figure at each corner, power included.

The channel, `signoff/limscan.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Channel gain to a 2 mV step on one electrode, sampled in the next pixel slot | at least 85, at most 115 | 104.16 | V/V | typical | 104.16 | 104.16 | met on the schematic |
| Whole channel with its logic, calibrating and scanning at full rate, gain to a 2 mV step at every corner | at least 85, at most 115 | 94.73 | V/V | slow_hot | 94.73 | 104.16 | met on the schematic |
| Sampled output settled to 1% of the step between pixels, full rate | at most 450 | 448.38 | ns | slow_hot | 292.79 | 448.38 | met on the schematic |
| Sampled output settled to 1% of the step between pixels, low-power mode | at most 1800 | 1493.3 | ns | fast_hot | 966.54 | 1493.3 | met on the schematic |
| 1 MHz tone on both electrodes against one electrode, one pixel held selected, seals of 1, 5 and 10 MOhm | at least 20 | 48.229 | dB | slow_hot rseal=1000000.0 | 48.229 | 72.951 | met on the schematic |
| The same rejection over fixed-seed mismatch samples | at least 20 | 46.449 | dB | typical sample 11 | 46.449 | 62.499 | met on the schematic |
| Signal path high-pass cutoff, 300 Hz within 15% | at least 255, at most 345 | 383.97 | Hz | slow_hot | 344.28 | 383.97 | missed on the schematic |
| Cancelling path high-pass cutoff, 6 kHz within 15% | at least 5100, at most 6900 | 6701.5 | Hz | slow_hot | 5546.3 | 6701.5 | met on the schematic |
| Input-referred circuit noise, 1 kHz to 2 MHz, sealing resistance excluded, full rate (.noise estimate) | at most 45 | 35.579 | uV | slow_hot | 27.614 | 35.579 | met on the schematic |
| Analog power at full rate | at most 0.6 | 0.27381 | mW | typical | 0.27381 | 0.27381 | met on the schematic |
| Analog power in low-power mode | at most 0.2 | 0.10023 | mW | typical | 0.10023 | 0.10023 | met on the schematic |
| Largest first-stage output offset after trim, for offsets up to 300 mV of either sign before trim | at most 20 |  | mV |  |  |  | not measured |
| Smallest phase margin of every feedback loop in the channel | at least 45 | 49.005 | deg | fast_hot | 49.005 | 55.165 | met on the schematic |
| Self-biased reference reaches 90% of its current after the supply ramp | at most 20 | 9.1274 | us | slow_hot | 8.4226 | 9.1274 | met on the schematic |
| Real-number model against the transistors on 1 MHz common-tone rejection | at most 3 |  | dB |  |  |  | not measured |
| Residual interface noise, 300 Hz to 6 kHz, 1 MOhm seal, from the model | at most 20 |  | uV |  |  |  | not measured (stretch) |
| Self-checking bench of the scan and trim logic | at most 0 |  |  |  |  |  | not measured |
| Outputs still unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing, antenna and DRC violations of the logic after the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |

The drawn site on its own, `signoff/site.toml` (extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Signal path high-pass cutoff of the drawn site, 300 Hz within 15%, from the switched-capacitor equivalent resistance with switch and wiring parasitics | at least 255, at most 345 | 382.99 | Hz | slow_hot | 343.92 | 382.99 | missed |

The drawn first stage on its own, `signoff/first_stage.toml` (extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest phase margin of the drawn first stage's feedback loops (column regulation and common mode), with its column and output loads | at least 45 | 46.201 | deg | fast_hot | 46.201 | 58.891 | met |

That run took 89 minutes on 8 cores and 463 minutes of CPU, and ended `78 passed, 1 failed`: the channel's sign-off ended SIGNOFF FAIL, because trim could not
place every case at typical and slow_cold and gave no figure there (doc/failures.md). That row now
stands in `signoff/pending`; the commits after f1237fb add it and the documents, and the whole
sign-off was not run again. The run misses the aim of 45 minutes and 200 CPU-minutes (ci_time in
`signoff/pending`); on 2 cores it would not land within 120 minutes.

## Commands

`make` builds the co-simulated logic from source and runs the scan bench at the typical corner,
printing its figures. `make sim BENCH=cutoff CORNER=slow_cold` runs one bench at one corner.
`make layout` draws the site and the first stage from their KLayout scripts into `build/gds/`, and
`doc/layout_plot.py` draws the layout pictures from those files. `make range` sweeps the chain from
the first-stage outputs to the pins and the front end's gate offset at slow_cold, slow_hot and
fast_hot, outside the sign-off. `make site_cutoff` runs the drawn site's cutoff deck on its extracted
netlist with the shorted dummies' junctions as the model computes them, which stands in for the
cutoff rows while Magic's extraction misreports those junctions (`signoff/pending`); the test command
runs it beside the sign-off and fails outside 255 Hz to 345 Hz.

`make test` is the test command. It runs the project's own tests of its measurement code
(`tests/run.tcl`), then the whole sign-off of every configuration: `signoff/limscan.toml` (the
channel, with the site and the first stage simulated from their extracted layouts),
`signoff/site.toml` and `signoff/first_stage.toml` (each drawn block on its own: DRC, LVS, extraction
and one row), with `make site_cutoff` beside them.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, KLayout with Python, Magic and
Netgen (which the sign-off runs for extraction and LVS), tclsh with tcllib, the IHP SG13G2 kit under
`PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits of
the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the list of open items, `signoff/pending`.
