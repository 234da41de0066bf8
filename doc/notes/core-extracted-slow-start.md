# Core: slow start of the extracted core at ss, 0 C

## What went wrong

With every row simulating the extracted core (capacitance only, commit 9495376, whole sign-off run), three rows that the schematic meets were missed at ss_cold:

| Row | Schematic | Extracted |
|---|---|---|
| settle_fast_ramp | 0.80 ms | 3.13 ms |
| startup_slow_ramp_final | 0.00% | 8.55% (no settling time) |
| vddd_off_code32 | 0.03% | 1.46% |

The forced-start reference still ends at 212 mV, and the runs from a discharged core approach it from below, so the loop is in its working state but creeps up after the kick has stopped. At tt and ff_hot these three rows are met on the extracted core, every other row but the trimmed TC is met at every corner, and the core current at tt falls from 47.15 nA to 45.62 nA.

The extracted wiring adds 766 fF on X, 268 fF on PB, 94 fF on NM and 72 fF on NG, against the 0.1 pF estimates that the schematic carried. The drawn devices are also split into fingers (4 um for the mirror, 12 um for M1 and M3), which may fall in other model bins than the single 16 um and 48 um devices of the schematic. Which of the two slows the start has not been run apart yet.

## Fix

Not mended yet. The rows stay on the schematic in the sign-off configuration, the layout keeps its own sign-off (DRC, LVS and the core current), and the extracted misses stand in the pending list under layout_core. The next runs are the settle bench at ss_cold on the schematic with the extracted capacitances added, and on the extracted netlist with the kick held on longer, to tell the wiring from the fingering.
