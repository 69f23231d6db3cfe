# Crossed corners

The four sign-off corners move process, supply, temperature and the passives together. The
specification's ranges also allow them to cross, so each block's shortest bench is run once at three
crossed corners, outside the sign-off.

| Corner | MOS | Supply (vdda, vddd) | Temperature | rhigh, MIM, HBT |
|---|---|---|---|---|
| ss_low_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_low_hot_bcs | ff | 1.08 V | 70 C | bcs |
| ss_high_cold_wcs | ss | 1.32 V | 0 C | wcs |

The corners are added by `bench/crossed/limscan_crossed.toml`, which includes the sign-off
configuration unchanged and adds three corners to it. It stays outside `signoff/` because CI runs every
configuration there whole. One run is

    make rtl layout
    signoff sim bench/crossed/limscan_crossed.toml cutoff --corner ff_low_hot_bcs --out build/crossed/cutoff_ff_low_hot_bcs

and reject takes `--at rseal=1e6 --samples 0` as well, so that it runs one seal and no mismatch
samples. Each parallel run needs its own `--out` folder.

## Results

The cutoff_far rows were run on commit 1b46575, which drew the SC phase lines 2 um wide. Every other
run below was made on commit 66bebe0, after the first stage's common-mode loop was rebuilt and
the site's phase wiring was balanced, except where a row names commit 85c1ecb. That commit raised
the common-mode amplifier's low-power degeneration from four to six times its full-rate value and
the trim DAC's reference current by 8.5/8. loops and trim ran on its circuits, trim with the bench
of commit 2dc25b7. The configuration simulates the drawn site and first stage from their extracted
layouts (capacitance only) and every other block as a schematic with estimated wire
loads. The netlist column says which drawn blocks each bench contains. startup simulates the bias
block alone, so its netlist is all schematic.

Every run found its operating point by Newton, most of them after source stepping, and no log shows a
transient operating point. scan took about 13 to 15 CPU-minutes a corner, loops 3 to 4.5 minutes,
reject about 2 minutes, cutoff and noise about a minute each, and startup a few seconds.

| Bench | Corner | Netlist | Figures | Limit | Status |
|---|---|---|---|---|---|
| startup | ss_low_cold_bcs | schematic (bias) | start_us 8.87 us | at most 20 | met |
| startup | ff_low_hot_bcs | schematic (bias) | start_us 9.10 us | at most 20 | met |
| startup | ss_high_cold_wcs | schematic (bias) | start_us 8.76 us | at most 20 | met |
| cutoff | ss_low_cold_bcs | extracted site | fc_low_hz / fc_high_hz 365.2 / 5562 Hz | 255 to 345 / 5100 to 6900 | low missed, high met |
| cutoff | ff_low_hot_bcs | extracted site | fc_low_hz / fc_high_hz 345.6 / 5547 Hz | 255 to 345 / 5100 to 6900 | low missed, high met |
| cutoff | ss_high_cold_wcs | extracted site | fc_low_hz / fc_high_hz 375.5 / 6693 Hz | 255 to 345 / 5100 to 6900 | low missed, high met |
| cutoff_far, commit 1b46575 | ss_low_cold_bcs | extracted site | fc_low_hz / fc_high_hz 346.6 / 5552 Hz, far-end pulses 1.08 V | 255 to 345 / 5100 to 6900 | low missed, high met |
| cutoff_far, commit 1b46575 | ff_low_hot_bcs | extracted site | fc_low_hz / fc_high_hz 342.7 / 5536 Hz, far-end pulses 1.08 V | 255 to 345 / 5100 to 6900 | met |
| cutoff_far, commit 1b46575 | ss_high_cold_wcs | extracted site | fc_low_hz / fc_high_hz 365.2 / 6677 Hz, far-end pulses 1.32 V | 255 to 345 / 5100 to 6900 | low missed, high met |
| loops | ss_low_cold_bcs | extracted site and first stage | pm_min_deg 42.9 deg (common-mode loop, low power) | at least 45 | missed |
| loops, commit 85c1ecb | ss_low_cold_bcs | extracted site and first stage | pm_min_deg 50.2 deg (common-mode loop, low power) | at least 45 | met |
| loops | ff_low_hot_bcs | extracted site and first stage | pm_min_deg 52.0 deg (buffer, low power) | at least 45 | met |
| loops | ss_high_cold_wcs | extracted site and first stage | pm_min_deg 43.4 deg (common-mode loop, low power) | at least 45 | missed |
| loops, commit 85c1ecb | ss_high_cold_wcs | extracted site and first stage | pm_min_deg 49.3 deg (common-mode loop, low power) | at least 45 | met |
| loops with the CBIA's common-mode loops, commit 8fa01ae | ss_low_cold_bcs | schematic CBIA | pm_min_deg 51.7 deg (CBIA common-mode balancing, full rate) | at least 45 | met |
| loops with the CBIA's common-mode loops, commit 8fa01ae | ff_low_hot_bcs | schematic CBIA | pm_min_deg 52.0 deg (buffer, low power) | at least 45 | met |
| loops with the CBIA's common-mode loops, commit 8fa01ae | ss_high_cold_wcs | schematic CBIA | pm_min_deg 54.8 deg | at least 45 | met |
| noise | ss_low_cold_bcs | extracted site and first stage | vin_uvrms 27.7 uV | at most 45 | met |
| noise | ff_low_hot_bcs | extracted site and first stage | vin_uvrms 30.0 uV | at most 45 | met |
| noise | ss_high_cold_wcs | extracted site and first stage | vin_uvrms 30.2 uV | at most 45 | met |
| reject, 1 MOhm seal | ss_low_cold_bcs | extracted site and first stage | rejection_db 52.2 dB | at least 20 | met |
| reject, 1 MOhm seal | ff_low_hot_bcs | extracted site and first stage | rejection_db 52.2 dB | at least 20 | met |
| reject, 1 MOhm seal | ss_high_cold_wcs | extracted site and first stage | rejection_db 53.6 dB | at least 20 | met |
| scan | ss_low_cold_bcs | extracted site and first stage | gain_vv / settle_ns 93.9 V/V / 233 ns | 85 to 115 / at most 450 | met |
| scan | ff_low_hot_bcs | extracted site and first stage | gain_vv / settle_ns 76.4 V/V / 301 ns | 85 to 115 / at most 450 | gain missed |
| scan | ss_high_cold_wcs | extracted site and first stage | gain_vv / settle_ns 116.2 V/V / 247 ns | 85 to 115 / at most 450 | gain missed |
| trim, commit 85c1ecb | ss_low_cold_bcs | extracted site and first stage | residual_mv 10.1 mV, every case 305.6 mV to 313.3 mV | at most 20 mV | met |
| trim, commit 85c1ecb | ff_low_hot_bcs | extracted site and first stage | no figure: b_p300 landed at 348.3 mV and a_m300 at -339.5 mV before trim, past 315 mV; the residuals read -44.5 mV (b_m300) and 62.2 mV (a_p300) | at most 20 mV | missed |
| trim, commit 85c1ecb | ss_high_cold_wcs | extracted site and first stage | residual_mv 11.4 mV, every case 304.0 mV to 308.5 mV | at most 20 mV | met |

## What missed

**Channel gain.** scan reads 76.4 V/V at ff_low_hot_bcs and 116.2 V/V at ss_high_cold_wcs. The same
runs print quiescent first-stage outputs (out_a_mv / out_b_mv) of 275.6 / 274.8 mV and 200.9 / 198.3
mV, every site calibrated to code 16 (midscale), and settling well inside its limit, so neither output
is near a rail and no trim offset is involved. The misses follow the pattern found on commit daedc43
(below). The gain is low at the low supply with bcs passives and high at the high supply with wcs
passives, where the locked corners pair each supply with the other set of passives. The spread has
grown since the run of commit 40e3b5b, which read 85.8 V/V and 110.7 V/V at these two corners, while
ss_low_cold_bcs has risen from 86.7 V/V to 93.9 V/V. The balanced phase wiring and the rebuilt
common-mode loop lie between those runs. scan prints no figure for each stage, so these runs do not
show which stage lost the gain at ff_low_hot_bcs, and that is not traced yet. At ff_low_hot_bcs the
analog power reads 0.484 mW, which the specification binds at typical only.

**Loop margin.** On commit 66bebe0, at both cold slow corners the smallest margin was the
common-mode loop's in low-power mode. It reads 42.9 degrees at a crossover of 1.21 MHz at ss_low_cold_bcs and 43.4 degrees
at 0.79 MHz at ss_high_cold_wcs. At ff_low_hot_bcs the same loop reads 72.6 degrees at 0.56 MHz. In
full-rate mode it reads 59.1, 65.7 and 59.3 degrees at the three corners. The two corners that miss
differ in supply and in passives but share slow transistors at 0 C, which slow_cold has too. We
therefore expected slow_cold on the extracted first stage to read close to these figures, and the drawn
first stage's own loops deck read 46.7 degrees there. The amplifier's low-power degeneration was then
raised from four to six times its full-rate value, which lowers that loop's crossover in low-power
mode alone. On commit 85c1ecb the two corners read 50.2 and 49.3 degrees, and the drawn first stage
reads 53.0 degrees at slow_cold.

**Trim.** At ff_low_hot_bcs the first stage's gain is low (slopes of 13.2 V/V to 13.3 V/V against
16 V/V to 19 V/V elsewhere) and its outputs sit near 280 mV. The first placements from the probe
fits came out 20 % short (about 250 mV), and the corrections, scaled from them, overshot to 348.3 mV
and -339.5 mV, outside the landing window, so the bench gave no figure. Two residuals of that run,
62.2 mV and -44.5 mV, also show calibration ending one to three steps off, which is not traced yet.
At ss_low_cold_bcs and ss_high_cold_wcs trim is met.

**Low cutoff.** The channel's cutoff deck reads 345.6 Hz to 375.5 Hz, and cutoff_far, the site at
the far end of the phase lines, 342.7 Hz to 365.2 Hz. It simulates the drawn site
from Magic's extraction, which gives the shorted dummy on capacitor A's node that node's Metal1 area
as junction, about 4 fF on a switched capacitance that reads 23.0 fF to 25.0 fF here (csw_a_ff). The
sign-off corners read high for the same reason, as the open item on cutoff_low records. The stand-in
deck that leaves those junctions to the device model (`make site_cutoff`) runs only the four sign-off
corners and was not run at these corners. These runs therefore do not judge the low cutoff. The gate
offsets from the pumped charge read -2.2, -0.1 and -1.3 mV on path A and -0.2 mV or less on path B.

## What was not run

- scan_lp.
- reject at the 5 MOhm and 10 MOhm seals, and its 16 mismatch samples.
- The site's cutoff stand-in with the shorted dummies' junctions as the model computes them.
- The sign-off corners themselves on this commit.

## Earlier runs

On the circuits of commit daedc43 (schematic netlists), the channel gain missed at both crossed
supplies, 81.9 V/V at ff_low_hot_bcs and 116.4 V/V at ss_high_cold_wcs, and noise missed at
ff_low_hot_bcs with 45.7 uV because of the same low first-stage gain. The gain rose with the supply,
which we put down to the bias core's current, and fell with bcs passives, since the site fingers' gm
follows the core's 1/R only in part. The locked corners pair the low supply with wcs passives and
the high supply with bcs ones, so the two moves offset there and add at the crossed corners. After the
site fingers were widened fourfold and the CBIA's gain lowered to about 6 (commit 40e3b5b, extracted
site and first stage), the runs that had missed were repeated and all met. scan read 86.7, 85.8 and
110.7 V/V and noise read 28.6 uV at ff_low_hot_bcs, but cutoff, loops, startup and reject were not
repeated then.
