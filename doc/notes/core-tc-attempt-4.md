# Core: temperature coefficient, fourth attempt (partial body tie of the load)

The second attempt's core misses the trimmed-TC row by a few ppm/C on its worst mismatch runs. This attempt changed the curvature with a partial body tie, the lever that the plan of the second step ranks first: the lower device of every M7 stack in an isolated p-well, its body on the stack midpoint (MIDB for the base, MIDk for segment k) instead of VSS. A full tie was ruled out before (plan review T1).

## Figures

DC screening of the schematic (design note on the TC screening, candidate b_mid), then tc_trim at tt and 1.4 V on the 10 CI samples with the candidate copied into spice/ (schematic, run outside the make targets on the worktree h-tcscreen over commit daf1f53).

| Figure | Second attempt | b_mid |
|---|---|---|
| VREF(32), tt, 1.5 V, 27 C | 224.19 mV | 237.29 mV |
| Core current, tt, 27 C | 47.1 nA | 47.1 nA |
| Core current at 70 C, tt / ff | 293 / 456 nA | 293 / 456 nA |
| Trimmed TC, nominal die, tt / ss / ff | 179.6 / 304 / 202 ppm/C | 164.8 / 291 / 175 ppm/C |
| C/I at ss, 0 C (PB / NG / NM / X / VREF) | 25.5 / 6.8 / 6.7 / 4.22 / 0.50 ms/V | unchanged |
| tc_trim, 10 samples | 179.2 to 201.1 ppm/C | 159.4 to 200.3 ppm/C |
| settle, ss_cold | 0.80 ms | 1.13 ms |

The tie lifts the level by 13.1 mV and leaves the loop current alone, because the lower device's body moves by only the drop across the upper device (tens of millivolts) and the load does not feed the generator.

## Why it was not built

- The worst of the 10 samples moves by 0.8 ppm/C, and sample 6 still trims to 200.3 ppm/C. The nominal gain is smaller than the spread that mismatch adds (about 35 ppm/C above the nominal die).
- Each segment needs its own well, seven in all. The 97 units sit in one point-symmetric array of 3 by 35 slots, which puts every segment's centroid on the base's. Seven wells with their deep n-well spacing would break that array and the trim-step matching that it gives.
- The declared nominal would move by 13 mV.

The candidate stays in the screening file. It is worth building only together with a change that narrows the mismatch spread.
