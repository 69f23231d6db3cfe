# Attempts at missed limits

Each attempt at a limit that a run missed: what changed, the figure, and the run that made it. A row
stays in `signoff/pending` with its best figure until it is met.

## settle_full (at most 450 ns)

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first whole-channel run | 1142 ns, with a differential drift of about 5 mV/us at the first-stage output | scan, typical, schematic |
| 2 | dummy switches on every SC switch, 40 pF on vref, SC phase lines driven by inverters (doc/failures.md) | 177 ns | scan, typical, schematic |

## noise (at most 45 uV)

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first whole-channel noise run, before the dummy switches | 57.4 uV | noise, typical, schematic |

## settle_lp (at most 1800 ns)

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | first low-power run, lp raised during the first frame | 2004 ns, with out_a and out_b near 0 V in low-power mode | scan_lp, typical, schematic |
| 2 | bleed of four segments, three parked by lpb | 425 ns, met | scan_lp, typical, schematic |
