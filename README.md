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
   SC 20 fF to vref          pre-> dum (clamped)                 30k||500f   +-> x10 -> cb_p/cb_n -> follower -> ping-pong 1.5 pF
 eb --106p-- MB x4 fingers --sel-> col_b -> regulated node -> 1:4 -> out_b --+                         -> follower -> outp/outn
   SC 400 fF to vref                 bleeds on a common-mode loop, 5-bit DAC
                                     comparator on out_a - out_b -> ctrl (SAR, 5-bit code per site)
 bias: constant-gm core and PTAT reference       pixref: vref from a replica finger
```

| Block | File | What it does |
|---|---|---|
| site | `spice/site.spice` | two four-finger input devices with drain switches to the column or the dummy line, two SC resistors |
| pixref | `spice/pixref.spice` | vref for the SC resistors, from a replica of the site fingers |
| bias | `spice/bias.spice` | constant-gm core with start-up, PTAT reference for the DAC, mode-switched sinks |
| first_stage | `spice/first_stage.spice` | regulated columns, 1:4 mirrors, bleeds on a common-mode loop, loads, trim DAC, dummy-line clamp |
| cbia | `spice/cbia.spice` | current-balancing instrumentation amplifier of gain 10 |
| buffer | `spice/buffer.spice` | Miller two-stage op-amp, wired as four unity followers |
| sampler | `spice/sampler.spice` | two 1.5 pF capacitors per side, alternating track and hold |
| comparator | `spice/comparator.spice` | preamplified StrongARM with an SR latch, for the offset search |
| channel | `spice/channel.spice` | wires the column blocks |
| ctrl | `rtl/ctrl.sv` | slot sequencer, SC phases, ping-pong, settle wait and the five-frame offset search |

The design is described in `doc/datasheet.md`. The plan's review findings and the run that covers
each are in `doc/design_review.rst`, the design failures met so far in `doc/failures.md`, and the
attempts at unmet rows in `doc/attempts.md`.

## Results

The table below is the specification table of the sign-off run of commit 2a048a6 (`bash .ci/run` in a
clean clone), at the corners typical, slow_cold, slow_hot and fast_hot, on schematic netlists with
estimated wire loads; no block is drawn yet. Rows that are not met, and parts not built yet, stand in
`signoff/pending` with their reasons. Every whole-channel deck now finds its working point by Newton at
every corner. The datasheet gives each figure at each corner.

ROWS_PLACEHOLDER

That run took TIME_PLACEHOLDER on 8 cores (CPU_PLACEHOLDER of CPU), with other simulations sharing the
machine for its first hour. It misses the aim of 45 minutes and 200 CPU-minutes: trim needs about 40
CPU-minutes a corner for its three whole-channel runs through calibration, and scan_lp about 30 for its
low-power calibration frames (listed as ci_time in `signoff/pending`). The commits after it order the
benches longest first and place the trim cases once.

## Commands

`make` builds the co-simulated logic from source and runs the scan bench at the typical corner,
printing its figures. `make sim BENCH=cutoff CORNER=slow_cold` runs one bench at one corner.
`make range` sweeps the chain from the first-stage outputs to the pins at slow_cold, slow_hot and
fast_hot in both modes, outside the sign-off, and fails below +-45 mV.

`make test` is the test command. It runs the project's own tests of its measurement code
(`tests/run.tcl`) and then the whole sign-off, `signoff run signoff/limscan.toml`.

The project needs ngspice with XSPICE and d_cosim, Icarus Verilog, tclsh with tcllib, the IHP SG13G2
kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges every figure against the
locked limits of the specification. Only a run whose last line reads SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the list of open items, `signoff/pending`.
