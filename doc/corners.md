# Crossed corners

The four sign-off corners move process, supply, temperature and the passives together. The
specification's ranges also allow them to cross, so each block's shortest bench was run once at three
crossed corners, outside the sign-off.

| Corner | MOS | Supply (vdda, vddd) | Temperature | rhigh, MIM, HBT |
|---|---|---|---|---|
| ss_low_cold_bcs | ss | 1.08 V | 0 C | bcs |
| ff_low_hot_bcs | ff | 1.08 V | 70 C | bcs |
| ss_high_cold_wcs | ss | 1.32 V | 0 C | wcs |

The corners are added by `bench/crossed/limscan_crossed.toml`, which includes the sign-off
configuration unchanged and adds three corners to it. It stays outside `signoff/` because CI runs every
configuration there whole. One run is

    make rtl
    signoff sim bench/crossed/limscan_crossed.toml cutoff --corner ff_low_hot_bcs --out build/signoff/dev_cutoff_ff_low_hot_bcs

and reject takes `--at rseal=1e6 --samples 0` as well, so that it runs one seal and no mismatch
samples. Every run below found its operating point by Newton, most of them after source stepping.

## Results

All figures come from schematic netlists with estimated wire loads, on the circuits of commit daedc43,
before the first stage's common-mode sense changed; that change costs the differential gain about
2.4 %.
Each row names its bench and corner.

| Bench | Corner | Figure | Value | Limit | Status |
|---|---|---|---|---|---|
| startup | ss_low_cold_bcs | start_us | 8.87 us | at most 20 | met |
| startup | ff_low_hot_bcs | start_us | 9.10 us | at most 20 | met |
| startup | ss_high_cold_wcs | start_us | 8.76 us | at most 20 | met |
| cutoff | ss_low_cold_bcs | fc_low_hz / fc_high_hz | 281.9 / 5426 Hz | 255 to 345 / 5100 to 6900 | met |
| cutoff | ff_low_hot_bcs | fc_low_hz / fc_high_hz | 286.8 / 5440 Hz | 255 to 345 / 5100 to 6900 | met |
| cutoff | ss_high_cold_wcs | fc_low_hz / fc_high_hz | 304.2 / 6579 Hz | 255 to 345 / 5100 to 6900 | met |
| loops | ss_low_cold_bcs | pm_min_deg | 52.6 deg | at least 45 | met |
| loops | ff_low_hot_bcs | pm_min_deg | 52.0 deg | at least 45 | met |
| loops | ss_high_cold_wcs | pm_min_deg | 54.8 deg | at least 45 | met |
| noise | ss_low_cold_bcs | vin_uvrms | 40.3 uV | at most 45 | met |
| noise | ff_low_hot_bcs | vin_uvrms | 45.7 uV | at most 45 | missed |
| noise | ss_high_cold_wcs | vin_uvrms | 42.5 uV | at most 45 | met |
| reject, 1 MOhm seal | ss_low_cold_bcs | rejection_db | 101.9 dB | at least 20 | met |
| reject, 1 MOhm seal | ff_low_hot_bcs | rejection_db | 95.8 dB | at least 20 | met |
| reject, 1 MOhm seal | ss_high_cold_wcs | rejection_db | 99.4 dB | at least 20 | met |
| scan | ss_low_cold_bcs | gain_vv / settle_ns | 92.2 V/V / 151 ns | 85 to 115 / at most 450 | met |
| scan | ff_low_hot_bcs | gain_vv / settle_ns | 81.9 V/V / 146 ns | 85 to 115 / at most 450 | gain missed |
| scan | ss_high_cold_wcs | gain_vv / settle_ns | 116.4 V/V / 229 ns | 85 to 115 / at most 450 | gain missed |

The channel gain misses at both crossed supplies, 81.9 V/V at ff_low_hot_bcs and 116.4 V/V at
ss_high_cold_wcs. It moves with both the supply and the passives. Against the sign-off run of commit
2a048a6 (scan, schematic, circuits unchanged since), it falls from 91.7 V/V at fast_hot to 81.9 V/V when only the supply drops
to 1.08 V, and rises from 105.4 V/V at slow_cold to 116.4 V/V when only the supply rises to 1.32 V.
With slow_cold's transistors, supply and temperature, bcs passives in place of wcs take it from
105.4 V/V to 92.2 V/V. The locked corners pair the low supply with wcs passives and the high supply
with bcs ones, so the two moves offset there and add at the crossed corners.

A scratch copy of the ff_low_hot_bcs scan deck that also measures each stage puts the loss in the
first stage. A 1.985 mV step at gate A gives 16.35 mV at out_a - out_b, a gain of 8.24 against
about 10.6 for 88 uS × 4 × 30 kOhm, while the CBIA gives 9.96 and the sampler with its followers
1.01. So gm times R_out tracks neither the supply nor the sheet resistance closely. The bias core's
output current in the startup bench rises by 16 % from slow_cold to ss_high_cold_wcs (1.34 uA to
1.55 uA) and by 13 % from ff_low_hot_bcs to fast_hot (4.72 uA to 5.33 uA), which is the likely cause
of the supply term. The likely cause of the passive term is that the site fingers' gm follows the
core's 1/R only in part. No circuit was changed.

The noise miss at ff_low_hot_bcs, 45.7 uV, comes from the same low first-stage gain. Against 44.1 uV
at fast_hot (noise, fast_hot, schematic, same commit), the first stage's share grows from 616 uV² to
738 uV² and the CBIA's from 155 uV² to 184 uV², because less gain ahead of them refers more of their
noise to the input.

## After the wide site fingers

The site fingers were then widened fourfold and the CBIA's gain lowered to about 6 (commit 40e3b5b,
with the site and the first stage simulated from their extracted layouts). The runs that had missed
were repeated at the crossed corners, and scan at ss_low_cold_bcs with them.

| Bench | Corner | Figure | Value | Limit | Status |
|---|---|---|---|---|---|
| scan | ss_low_cold_bcs | gain_vv / settle_ns | 86.7 V/V / 279 ns | 85 to 115 / at most 450 | met |
| scan | ff_low_hot_bcs | gain_vv / settle_ns | 85.8 V/V / 199 ns | 85 to 115 / at most 450 | met |
| scan | ss_high_cold_wcs | gain_vv / settle_ns | 110.7 V/V / 323 ns | 85 to 115 / at most 450 | met |
| noise | ff_low_hot_bcs | vin_uvrms | 28.6 uV | at most 45 | met |

Every row is met there, but the gain at the two low-supply crossings sits within 1 V/V to 2 V/V of
85 V/V. These scan figures also carry the drawn site's charge pumping (doc/failures.md), which lowers
the gain read across frames by a few percent. cutoff, loops, startup and reject were not repeated.
