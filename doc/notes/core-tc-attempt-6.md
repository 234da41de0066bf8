# Core: temperature coefficient, sixth attempt (mismatch of M2 and M8)

The fourth attempt showed that the worst mismatch run, not the nominal die, holds the trimmed TC above its limit. This attempt measured which devices carry that spread and tried to cut it with gate area.

## Sensitivity

A scratch deck of the second attempt's schematic, run directly in ngspice outside the make targets on commit b126b93: a DC source in series with each device's gate in turn (1 mV, the threshold offset), operating points from 0 to 70 C at codes 31 to 33, tt, 1.4 V. The code that the FSM's rule would choose is searched again after each offset, and the tilt that is left is the residual. The threshold sigma comes from the kit's Pelgrom coefficients in its mismatch models (3.356 mV·um for nfet_01v8, 8.2 mV·um for nfet_g5v0d10v5, 5.856 mV·um for pfet_01v8) and each device's area.

| Device | Residual tilt (mV per mV) | Threshold sigma (mV) | Tilt sigma (mV) |
|---|---|---|---|
| M2 | 0.282 | 1.025 | 0.289 |
| M8 | 0.376 | 0.529 | 0.199 |
| MP4 | 0.272 | 0.518 | 0.141 |
| MP5 | 0.153 | 0.518 | 0.079 |
| M1 | 0.356 | 0.171 | 0.061 |
| M3 | 0.284 | 0.171 | 0.048 |
| M7 stacks | 0.376 | 0.092 | 0.035 |
| MP6 copies | 0.126 | 0.183 | 0.023 |

The root sum is 0.40 mV of tilt over 0 to 70 C, about 25 ppm/C at 224 mV. One code step is 0.525 mV at code 32 and changes the tilt by 0.246 mV. M2 and M8 carry three quarters of the variance. On a bow that is nearly symmetric about 25 C a tilt widens the box by about half its size, so one sigma adds about 13 ppm/C to the box TC. The 30 CI runs reach 26 ppm/C above the nominal die's 179.6 ppm/C, about two sigma, and three sigma would put a run near 218 ppm/C. A worst run under 160 ppm/C with today's mismatch needs a nominal die under about 120 ppm/C.

## Area at the same W/L

The kit's nfet_g5v0d10v5 stops at L=20 um, and M8 is already there, so four times the area at the same W/L needs two devices in series at twice the width. DC screening of the schematic (`make screen-tc`, build/screen_g1 and the candidates area4, area4_m8, area4_m2 and s2_*, commit b126b93):

| Candidate | Trimmed TC tt / ss / ff (ppm/C) | VREF(32) tt | Core current tt, 27 C | Offsets ss / ff | C/I PB / NG / NM / X (ms/V) |
|---|---|---|---|---|---|
| today | 179.6 / 304 / 202 | 224.19 mV | 47.1 nA | -7.1 / +7.2 mV | 25.5 / 6.8 / 6.7 / 4.22 |
| area4 (M2 2×W8, M8 2×W24) | 432.7 | | 36.1 nA | | 33.8 / 10.5 / 8.9 / 6.3 |
| area4_m8 (M8 only) | 360.7 | | 47.1 nA | | X 4.76 |
| area4_m2 (M2 only) | 212.2 | | 36.1 nA | | |
| s2_m2w10_m8w26 | 324.9 / 438 / 188 | 211.32 mV | 22.8 nA | -8.8 / +9.3 mV | 50.4 / 16.5 / 13.3 / 9.5 |
| s2_m2w10_m8w30 | 269.5 / 362 / 206 | 204.78 mV | 22.8 nA | -8.8 / +9.3 mV | 50.4 / 16.5 / 13.3 / 9.7 |
| s2_m2w11_m8w28 | 297.7 / 374 / 183 | 205.57 mV | 18.9 nA | -8.7 / +9.3 mV | 58.7 / 19.6 / 15.5 / 11.2 |
| s2_m2w11_m8w30 | 268.7 / 336 / 226 | 202.42 mV | 18.9 nA | -8.7 / +9.3 mV | |

Empty cells were not recorded for those candidates.

The upper device of each stack has its source above VSS and its body on VSS, so its threshold rises with the midpoint voltage. In M2 that lowers the generator's threshold difference and the loop current falls by a half or more. The current then sets the density of M8 and the curvature, and every C/I grows past today's. M8 alone in series keeps the current but unbalances the tilt. No series candidate comes near today's figure.

## Result

Gate area cannot be bought at the same W/L on this kit without the series body effect, which costs more curvature than the mismatch that it removes. Devices in parallel give a gate area of (W/L)·L² at a given W/L, so M8 at L=20 is already at its largest, and M2 can grow only by (20/16)², which is the screened m2_w5_l20 (187.7 ppm/C at tt). The core keeps its sizes, and the trimmed-TC row stays open with this analysis.
