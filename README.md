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
| model | `model/*.sv` | real-number model of one site's signal path from the electrodes to the CBIA output, and of the trim path for the logic bench |

The design is described in `doc/datasheet.md`. The plan's review findings and the run that covers
each are in `doc/design_review.rst`, the design failures met so far in `doc/failures.md`, and the
attempts at unmet rows in `doc/attempts.md`.

## Results

The tables below are the specification tables of the sign-off runs of commit 0547cf9 (`bash .ci/run`
in a clean clone with the shared lock beside it and an empty HOME), at the corners typical, slow_cold,
slow_hot and fast_hot. The site and the first stage are simulated from their extracted layouts
(capacitance only); every other block is a schematic with estimated wire loads, which the sign-off
command labels "on the schematic". Rows that are not met, and parts not built yet, stand in
`signoff/pending` with their reasons. The commits after 0547cf9 change only the documents, the open
items, one comment in ctrl, and how trim's third placement is written, which a trim run at fast_hot
outside the sign-off placed as before (every pretrim and residual figure within 0.00002 mV).

That run ended `214 passed, 0 failed`. The drawn first stage signed off (SIGNOFF PASS), and the
channel and the drawn site ended SIGNOFF OPEN, with every row that failed on the list of open items.
Only the low-cutoff rows fail. They miss on the extracted site because of Magic's shorted-dummy
junctions (a 'tool:' row), and `make site_cutoff`, which leaves those junctions to the device model,
read 287.8 Hz to 317.7 Hz for the site beside its drivers and 288.7 Hz to 304.4 Hz at the far end of
the phase lines in the same run. trim gives a figure at every corner, 6.3 mV to 12.2 mV, and the
crosstalk into the next site's sample reads 0.11 % to 0.49 %. The datasheet gives the figures at each
corner.

The channel, `signoff/limscan.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest first-stage output offset after trim, for offsets up to 300 mV of either sign before trim | at most 20 | 12.192 | mV | fast_hot | 6.2511 | 12.192 | met on the schematic |
| Sampled output settled to 1% of the step between pixels, low-power mode | at most 1800 | 936.99 | ns | slow_cold | 525.17 | 936.99 | met on the schematic |
| Analog power in low-power mode | at most 0.2 | 0.10179 | mW | typical | 0.10179 | 0.10179 | met on the schematic |
| Real-number model against the transistors on 1 MHz common-tone rejection | at most 3 | 0.80079 | dB | typical | 0.26737 | 0.80079 | met on the schematic |
| Residual interface noise, 300 Hz to 6 kHz, 1 MOhm seal, from the model | at most 20 | 5.5251 | uV | slow_hot | 4.9282 | 5.5251 | met on the schematic (stretch) |
| Routing, antenna and DRC violations of the logic after the kit's stock OpenROAD flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 | 2.9773 | ns | typical | 2.9773 | 2.9773 | met |
| Worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 | 0.0878 | ns | typical | 0.0878 | 0.0878 | met |
| Channel gain to a 2 mV step on one electrode, sampled in the next pixel slot | at least 85, at most 115 | 105.96 | V/V | typical | 105.96 | 105.96 | met on the schematic |
| Whole channel with its logic, calibrating and scanning at full rate, gain to a 2 mV step at every corner | at least 85, at most 115 | 105.96 | V/V | typical | 94.661 | 105.96 | met on the schematic |
| Sampled output settled to 1% of the step between pixels, full rate | at most 450 | 328.38 | ns | slow_cold | 195.21 | 328.38 | met on the schematic |
| Analog power at full rate | at most 0.6 | 0.28317 | mW | typical | 0.28317 | 0.28317 | met on the schematic |
| 1 MHz tone on both electrodes against one electrode, one pixel held selected, seals of 1, 5 and 10 MOhm | at least 20 | 47.737 | dB | slow_hot rseal=1000000.0 | 47.737 | 53.702 | met on the schematic |
| The same rejection over fixed-seed mismatch samples | at least 20 | 41.553 | dB | typical sample 13 | 41.553 | 58.13 | met on the schematic |
| Signal path high-pass cutoff, 300 Hz within 15% | at least 255, at most 345 | 383.83 | Hz | slow_hot | 343.42 | 383.83 | missed on the schematic |
| Cancelling path high-pass cutoff, 6 kHz within 15% | at least 5100, at most 6900 | 6701.1 | Hz | slow_hot | 5545.6 | 6701.1 | met on the schematic |
| Input-referred circuit noise, 1 kHz to 2 MHz, sealing resistance excluded, full rate (.noise estimate) | at most 45 | 37.406 | uV | slow_hot | 29.193 | 37.406 | met on the schematic |
| Smallest phase margin of every feedback loop in the channel | at least 45 | 51.252 | deg | fast_hot | 51.252 | 55.165 | met on the schematic |
| Self-biased reference reaches 90% of its current after the supply ramp | at most 20 | 9.1274 | us | slow_hot | 8.4226 | 9.1274 | met on the schematic |
| Self-checking bench of the scan and trim logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs still unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Signal path high-pass cutoff of a site at the far end of the SC phase lines, 300 Hz within 15% | at least 255, at most 345 | 369.58 | Hz | slow_hot | 344.37 | 369.58 | missed on the schematic |
| Cancelling path high-pass cutoff of a site at the far end of the SC phase lines, 6 kHz within 15% | at least 5100, at most 6900 | 6688.6 | Hz | slow_hot | 5532.9 | 6688.6 | met on the schematic |
| Real-number model's 1 MHz common-tone rejection at the CBIA output, 1 MOhm seal, parameters from block runs at the corner | at least 20 | 49.752 | dB | typical | 49.752 | 49.752 | met on the schematic |

The drawn site on its own, `signoff/site.toml` (extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Signal path high-pass cutoff of the drawn site, 300 Hz within 15%, from the switched-capacitor equivalent resistance with switch and wiring parasitics | at least 255, at most 345 | 382.91 | Hz | slow_hot | 343.41 | 382.91 | missed |

The drawn first stage on its own, `signoff/first_stage.toml` (extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest phase margin of the drawn first stage's feedback loops (column regulation and common mode), with its column and output loads | at least 45 | 56.009 | deg | typical | 56.009 | 64.524 | met |

### CI time

The clean-clone run of commit 0547cf9 took 32.7 minutes on 8 cores and 234.1 minutes of CPU (13,965 s
user and 83 s system), against the aims of 45 minutes and 200 CPU-minutes, so the CPU aim is missed
and stands in `signoff/pending`. Two runs of nearly the same code before it, on the same machine,
took 29.5 minutes and 201.7 CPU-minutes (commit ee7cc5e) and 28.6 minutes and 208.0 CPU-minutes
(commit cf9601f). Decks that did not change between the last two runs, reject and the flow, took
about 17 % more CPU in the last one, so the machine alone moves the figure by more than a tenth. The clean-clone run of commit 27f1860, with the same benches, ended `214 passed, 0 failed` in 34.6 minutes and 251.0 CPU-minutes. The
time of each bench in the run of commit 0547cf9 (ngspice's analysis time summed over the bench's runs,
which is wall time and grows while the sign-off runs more jobs than there are cores; trim, model,
logic and flow: their own processor time):

| Bench | Runs | Minutes |
|---|---|---|
| scan_lp | 4 | 76.6 |
| trim | 4 | 51.4 |
| scan | 4 | 29.8 |
| reject | 28 | 27.7 |
| flow | 1 | 12.2 |
| cutoff_far | 4 | 5.2 |
| model | 4 | 4.4 |
| loops | 4 | 3.1 |
| loops under the two planted CBIA and Miller faults | 8 | 6.1 |
| cutoff, drawn site | 4 | 2.2 |
| noise | 4 | 2.1 |
| cutoff | 4 | 1.8 |
| loops, drawn first stage | 4 | 1.5 |
| model under the planted out_b load fault | 1 | 1.2 |
| logic and its planted fault | 2 | 0.8 |
| startup and its planted fault | 8 | 0.2 |

The cutoff stand-in (`make site_cutoff`, about 6 minutes), the drawn blocks' extractions, DRC and LVS,
and the project's own tests make the rest.

## Commands

`make` builds the co-simulated logic from source and runs the scan bench at the typical corner,
printing its figures. `make sim BENCH=cutoff CORNER=slow_cold` runs one bench at one corner.
`make layout` draws the site and the first stage from their KLayout scripts into `build/gds/`, and
`doc/layout_plot.py` draws the layout pictures from those files. `make range` sweeps the chain from
the first-stage outputs to the pins and the front end's gate offset at slow_cold, slow_hot and
fast_hot, outside the sign-off. `make site_cutoff` runs the drawn site's cutoff deck and cutoff_far (two sites
at the far end of the SC phase lines) on the site's extracted netlist with the shorted dummies'
junctions as the model computes them, which stands in for the low-cutoff rows while Magic's extraction
misreports those junctions (`signoff/pending`). The test command runs it beside the sign-off, and it
fails when either deck reads the low cutoff outside 255 Hz to 345 Hz.

`make logic` runs ctrl's logic bench and reset test in Icarus, `make model CORNER=slow_cold` the
model bench at one corner, and `make flow` takes ctrl through the kit's stock OpenROAD flow; the
sign-off runs all three.

`make test` is the test command. It runs the project's own tests of its measurement code
(`tests/run.tcl`), then the whole sign-off of every configuration: `signoff/limscan.toml` (the
channel, with the site and the first stage simulated from their extracted layouts),
`signoff/site.toml` and `signoff/first_stage.toml` (each drawn block on its own: DRC, LVS, extraction
and one row), with `make site_cutoff` beside them.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, OpenROAD-flow-scripts under
`FLOW_HOME` with OpenROAD and Yosys, KLayout with Python, Magic and
Netgen (which the sign-off runs for extraction and LVS), tclsh with tcllib, the IHP SG13G2 kit under
`PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the locked limits of
the specification. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the list of open items, `signoff/pending`.
