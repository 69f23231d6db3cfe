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

The tables below are the specification tables of the sign-off runs of commit e15cad0 (`bash .ci/run`
in a clean clone with the shared lock beside it and an empty HOME), at the corners typical, slow_cold,
slow_hot and fast_hot. The site and the first stage are simulated from their extracted layouts
(capacitance only); every other block is a schematic with estimated wire loads, which the sign-off
command labels "on the schematic". Rows that are not met, and parts not built yet, stand in
`signoff/pending` with their reasons.

That run ended `111 passed, 1 failed`. The drawn first stage signed off (SIGNOFF PASS), the drawn site
ended SIGNOFF OPEN, and the channel ended SIGNOFF FAIL on one row: the gain at fast_hot read 65.2 V/V,
because the bleed devices, which now feed the mirror inputs, had left saturation there
(doc/failures.md). Commit bc7efec mends it (bleed devices 3 um by 1.4 um, the common-mode capacitor
46 um square), and the commits after it are documents and open items. The whole sign-off was not run again on
them. What was run on bc7efec: loops and the drawn first stage's loops at all four corners (smallest
margins 51.3 and 56.0 degrees), DRC and LVS of the drawn first stage (clean, matched, 82,226 um2),
scan at fast_hot (gain 95.7 V/V, settling 270 ns) and slow_hot (96.0 V/V, 285 ns), and trim at fast_hot (residual 12.5 mV, slopes of
15.4 V/V to 16.5 V/V, DAC reach 366 mV). It also slowed the common-mode loop in low-power mode: scan_lp at fast_hot
reads 1873 ns against 1800 ns there, which now stands in `signoff/pending`.

The channel, `signoff/limscan.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest first-stage output offset after trim, for offsets up to 300 mV of either sign before trim | at most 20 |  | mV |  |  |  | not measured |
| Sampled output settled to 1% of the step between pixels, low-power mode | at most 1800 | 1148.1 | ns | slow_cold | 670 | 1148.1 | met on the schematic |
| Analog power in low-power mode | at most 0.2 | 0.10165 | mW | typical | 0.10165 | 0.10165 | met on the schematic |
| Real-number model against the transistors on 1 MHz common-tone rejection | at most 3 |  | dB |  |  |  | not measured |
| Residual interface noise, 300 Hz to 6 kHz, 1 MOhm seal, from the model | at most 20 |  | uV |  |  |  | not measured (stretch) |
| Routing, antenna and DRC violations of the logic after the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack at the slow and fast Liberty corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack at the slow and fast Liberty corners with 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Channel gain to a 2 mV step on one electrode, sampled in the next pixel slot | at least 85, at most 115 | 104.69 | V/V | typical | 104.69 | 104.69 | met on the schematic |
| Whole channel with its logic, calibrating and scanning at full rate, gain to a 2 mV step at every corner | at least 85, at most 115 | 65.219 | V/V | fast_hot | 65.219 | 104.69 | missed on the schematic |
| Sampled output settled to 1% of the step between pixels, full rate | at most 450 | 373.38 | ns | slow_hot | 244.08 | 373.38 | met on the schematic |
| Analog power at full rate | at most 0.6 | 0.28126 | mW | typical | 0.28126 | 0.28126 | met on the schematic |
| 1 MHz tone on both electrodes against one electrode, one pixel held selected, seals of 1, 5 and 10 MOhm | at least 20 | 50.183 | dB | slow_hot rseal=1000000.0 | 50.183 | 71.537 | met on the schematic |
| The same rejection over fixed-seed mismatch samples | at least 20 | 45.343 | dB | typical sample 6 | 45.343 | 60.285 | met on the schematic |
| Signal path high-pass cutoff, 300 Hz within 15% | at least 255, at most 345 | 384 | Hz | slow_hot | 344.28 | 384 | missed on the schematic |
| Cancelling path high-pass cutoff, 6 kHz within 15% | at least 5100, at most 6900 | 6701.5 | Hz | slow_hot | 5546.3 | 6701.5 | met on the schematic |
| Input-referred circuit noise, 1 kHz to 2 MHz, sealing resistance excluded, full rate (.noise estimate) | at most 45 | 36.633 | uV | slow_hot | 29.412 | 36.633 | met on the schematic |
| Smallest phase margin of every feedback loop in the channel | at least 45 | 50.218 | deg | typical | 50.218 | 54.556 | met on the schematic |
| Self-biased reference reaches 90% of its current after the supply ramp | at most 20 | 9.1274 | us | slow_hot | 8.4226 | 9.1274 | met on the schematic |
| Self-checking bench of the scan and trim logic | at most 0 |  |  |  |  |  | not measured |
| Outputs still unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |

The drawn site on its own, `signoff/site.toml` (extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Signal path high-pass cutoff of the drawn site, 300 Hz within 15%, from the switched-capacitor equivalent resistance with switch and wiring parasitics | at least 255, at most 345 | 382.99 | Hz | slow_hot | 343.92 | 382.99 | missed |

The drawn first stage on its own, `signoff/first_stage.toml` (extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest phase margin of the drawn first stage's feedback loops (column regulation and common mode), with its column and output loads | at least 45 | 50.119 | deg | typical | 50.119 | 67.487 | met |

trim read 8.96 mV at typical, 32.5 mV at slow_cold and 32.7 mV at slow_hot, and gave no figure at
fast_hot (the gain loss above), so its row reads not measured. The datasheet gives the figures at
each corner.

### CI time

The run took 65.8 minutes on 8 cores and 338 minutes of CPU (20,086 s user and 84 s system), against
the aim of 45 minutes and 170 minutes, so `ci_time` stands in `signoff/pending`. It shared the machine
with up to six other single-threaded simulations, which lengthened the wall time. The CPU by bench
below is ngspice's own analysis time summed over each bench's runs (trim: its runs' processor time).
ngspice counts wall time there, so on the shared machine these figures add up to more than the run's
CPU. The cutoff stand-in (`make site_cutoff`) and the extractions, DRC and LVS took a few minutes
more.

| Bench | Runs | Minutes |
|---|---|---|
| scan_lp | 4 | 188 (wall, its deck prints no time) |
| trim | 4 | 96 |
| reject | 28 | 86 |
| scan | 4 | 78 |
| cutoff, drawn site | 4 | 9 |
| loops, drawn first stage | 4 | 5 |
| cutoff | 4 | 5 |
| noise | 4 | 5 |
| loops | 4 | 3 |
| loops under the planted Miller-capacitor fault | 4 | 2 |
| startup, and under the planted start-up fault | 8 | 0.4 |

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
