# Core: temperature coefficient, seventh attempt (denser generator with the bottom-body tie)

The generator of gen_l20_c10_long (M2 W=2.5 L=20, M1 and M3 W=31 L=9.2, ten mirror copies of W=13 L=6.5) gave the lowest nominal curvature of the screening, and the bottom-body tie of b_mid (lower device of every M7 stack in an isolated p-well, body on the stack midpoint) lowered the curvature of the second attempt's core without touching its currents. This attempt combines the two, re-zeroes the tilt with M8, and carries the result into the schematics. The layout still holds the second attempt's sizes, so every figure below is of the schematic.

## Screening

The combination was screened as candidates bmid_long_w10p5 to bmid_long_w12p5, which differ only in M8 W. Figures from `make screen-tc` (design note on the TC screening) with the candidate file of commit 624b1f3, on the schematic netlists that the screening deck types out. The columns are those of the screening note, without the core current at 70 C. The screening's start at ff, 70 C and 1.8 V ends in the upper root for every candidate with the denser M2 (design note on a denser M2 and the upper root at ff_hot).

| Candidate | M8 W (um) | VREF(32) tt (mV) | Trimmed TC tt / ss / ff (ppm/C) | Cold / hot drop at 1.4 V (mV) | Core current tt, 27 C (nA) | C/I PB / NG / NM / X / VREF (ms/V) | Largest step ff_hot (%) | Range (steps) |
|---|---|---|---|---|---|---|---|---|
| today | 12 | 224.19 | 179.6 / 304 / 202 | 2.58 / 2.79 | 47.2 | 25.5 / 6.8 / 6.7 / 4.22 / 0.50 | 0.773 | 22 |
| gen_l20_c10_long | 11.25 | 227.11 | 147.0 / 270 / 174 | 2.30 / 2.32 | 45.6 | 23.5 / 5.9 / 5.9 / 3.89 / 0.47 | 0.758 | 22 |
| bmid_long_w10p5 | 10.5 | 243.42 | 152.9 / 272 / 248 | 2.59 / 1.37 | 45.6 | 23.5 / 5.9 / 5.9 / 3.88 / 0.47 | 0.725 | 22 |
| bmid_long_w11 | 11 | 241.31 | 148.5 / 265 / 201 | 2.49 / 1.84 | 45.6 | 23.5 / 5.9 / 5.9 / 3.89 / 0.47 | 0.736 | 22 |
| bmid_long_w11p25 | 11.25 | 240.29 | 146.4 / 262 / 182 | 2.44 / 2.12 | 45.6 | 23.5 / 5.9 / 5.9 / 3.89 / 0.47 | 0.741 | 22 |
| bmid_long_w11p5 | 11.5 | 239.29 | 144.3 / 259 / 163 | 2.40 / 2.38 | 45.6 | 23.5 / 5.9 / 5.9 / 3.90 / 0.47 | 0.746 | 22 |
| bmid_long_w11p75 | 11.75 | 238.31 | 159.5 / 257 / 178 | 2.35 / 2.64 | 45.6 | 23.5 / 5.9 / 5.9 / 3.90 / 0.47 | 0.752 | 22 |
| bmid_long_w12 | 12 | 237.36 | 175.1 / 255 / 196 | 2.31 / 2.88 | 45.6 | 23.5 / 5.9 / 5.9 / 3.90 / 0.47 | 0.756 | 22 |
| bmid_long_w12p5 | 12.5 | 235.50 | 211.8 / 250 / 232 | 2.22 / 3.46 | 45.6 | 23.5 / 5.9 / 5.9 / 3.91 / 0.47 | 0.766 | 22 |

Every candidate trims to code 31 at tt. At the same M8 width the tie lifts the level by 13.2 mV, as in b_mid. It lowers the best nominal curvature of the denser generator by only 2.7 ppm/C (144.3 against 147.0 ppm/C), against 15 ppm/C on the second attempt's generator. The tie leaves the currents and the C/I of every slow node where the generator put them.

## Choice

We took bmid_long_w11p5. It has the lowest trimmed TC at tt, its drops at 1.4 V are balanced (2.40 and 2.38 mV), and it draws 45.6 nA against 47.2 nA. Its C/I is under the second attempt's on all five nodes, its largest step at ff_hot is 0.746%, and its range keeps 22 steps each side. The optimum is narrow. Half a micrometre either side of it costs 4 to 31 ppm/C at tt.

| Device | Second attempt | This attempt |
|---|---|---|
| MP4, MP5, MP6 copies, MS | W=16 L=8 | W=13 L=6.5 |
| MP6 copies | 8 | 10 |
| M1, M3 | W=48 L=8 | W=31 L=9.2 |
| M2 | W=4 L=16 | W=2.5 L=20 |
| M8 | W=12 L=20 | W=11.5 L=20 |
| Lower M7 device body | VSS | stack midpoint (MIDB, MIDk) |

MS in the start-up stays a copy of the mirror unit. The netlists written by `make netlists` hold the same devices, sizes and connections as the screening deck's netlist of bmid_long_w11p5. A second screening run with the new MS gives the same figures.

## Schematic runs

The runs below were made with `signoff sim signoff/ibaref.toml BENCH --schematic -j 3` on a working copy whose schematics held the candidate bmid_long_w11p5 of the screening deck's candidate file and today's start-up (commit 624b1f3 of a side branch; the product's schematics keep the second attempt's core until the core is redrawn), with the declared nominal set to the candidate's VREF(32) of 239.29 mV (supply_current, tt) for the runs. The committed nominal stays at 224.19 mV, because CI simulates the drawn core.

### Trimmed TC on the 10 CI samples

tc_trim at tt on samples 1 to 10 with `--samples 10 --at vdd=V`. The nominal die comes from the same runs (the run without mismatch that each one adds).

| Sample | Code | 1.4 V (ppm/C) | 1.5 V (ppm/C) | 1.8 V as run (ppm/C) | 1.8 V, low root (ppm/C) |
|---|---|---|---|---|---|
| 1 | 34 | 157.8 | 148.9 | 14570 | 123.1 |
| 2 | 30 | 152.4 | 151.8 | 14657 | 147.3 |
| 3 | 33 | 151.8 | 143.0 | 14486 | 125.3 |
| 4 | 33 | 151.9 | 142.7 | 14538 | 127.0 |
| 5 | 32 | 141.0 | 138.0 | 14437 | 132.2 |
| 6 | 32 | 146.7 | 139.9 | 14420 | 133.0 |
| 7 | 34 | 172.9 | 164.0 | 14600 | 138.2 |
| 8 | 31 | 143.0 | 141.3 | 14715 | 139.0 |
| 9 | 30 | 150.8 | 149.0 | 14629 | 147.2 |
| 10 | 32 | 157.3 | 148.0 | 14452 | 135.0 |
| nominal die | 31 | 144.6 | 142.2 | 14739 | 137.2 |

The code that the FSM leaves is the same at every supply, since the search runs at 1.5 V.

At 1.8 V every run, the nominal die included, ends in the upper root of the generator loop from 50 C up, at 594 to 612 mV. Each temperature hold of tc_trim starts the core from a 10 us ramp, and at tt and 1.8 V the start-up now carries the loop past its low root above 45 C, as it does at ff_hot. From 0 to 45 C the 1.8 V runs agree with the low root within 0.01 mV. The last column reruns the 1.8 V decks of these runs directly in ngspice (scratch, outside the make targets) with VDDA held at 1.5 V for 0.2 ms in each hold and raised to 1.8 V by 1 ms, so that the loop starts in its low root. It shows the curvature that the sizes give once the start-up is fixed, and is no sign-off figure.

| Summary of 30 runs | As run | Low root at 1.8 V |
|---|---|---|
| Worst | 14715 ppm/C (1.8 V, sample 8) | 172.9 ppm/C (1.4 V, sample 7) |
| Median | 152.1 ppm/C | 144.9 ppm/C |
| Runs above 180 ppm/C | 10 | 0 |
| Runs above 200 ppm/C | 10 | 0 |

Sample 7 is the worst run at 1.4 and 1.5 V, as it trims three codes up and keeps the largest tilt.

### Tilt spread

VREF(70 C) minus VREF(0 C) at the trimmed code, from the tc_trim runs at 1.4 V, ranges from +0.170 mV (sample 9, code 30) to +1.252 mV (sample 7, code 34), with a mean of +0.660 mV and a sigma of 0.334 mV over the 10 samples. The nominal die gives +0.545 mV at code 31. The sixth attempt estimated 0.40 mV for the second attempt's core from device sensitivities, which is not a like-for-like figure. The 1.5 V and low-root 1.8 V runs give a sigma of 0.338 mV.

### Other benches

Run with `--corner tt,ss_cold,ff_hot --samples 0` (supply_current, trim_steps, line) and `--corner tt,ss_cold --samples 0` (settle, startup_slow).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Core current at 1.5 V, 27 C (supply_current) | 45.60 nA | 30.13 nA | 68.16 nA |
| Line sensitivity, 1.4 to 1.8 V, 27 C (line) | 1.293 %/V | 1.400 %/V | 1.184 %/V |
| Largest step (trim_steps) | 0.514% | 0.442% | 1.370%, upper root |
| Smallest step (trim_steps) | 0.146% | 0.129% | -2.004%, upper root |
| settle, 10 us ramp | 0.125 ms, 100.0% | 0.980 ms, 95.6% | not run |
| startup_slow, 10 ms ramp | 0 ms, 100.0% | 0 ms, 95.6% | not run |

trim_steps at ff_hot starts the core from a 10 us ramp at 70 C and 1.8 V and reads VREF from 498 to 708 mV, the upper root. Its low-root step of 0.746% comes from the screening. settle and startup_slow were not run at ff_hot, where the start-up of today latches the upper root with these sizes.

## Verdict

With today's start-up the candidate does not close the trimmed-TC row. All ten runs at 1.8 V latch in the upper root above 45 C, which is a start-up fault at tt and not a curvature one.

On the low root the sizes meet 180 ppm/C on all 30 runs, with a worst run of 172.9 ppm/C and 7 ppm/C of margin. The row's limit of 200 ppm/C is then met by 27 ppm/C. The gain over the second attempt (217.5 ppm/C worst in CI, on the extracted core) comes from the curvature. The worst run sits 28.3 ppm/C above the nominal die at 1.4 V, against 21.5 ppm/C on the second attempt's schematic (third TC attempt's runs), so the tie and the smaller generator devices did not narrow the mismatch spread.

The candidate can be built only with a start-up that leaves the loop in its low root at 1.8 V from 45 C up at tt, and at ff_hot. The 1.8 V runs, trim_steps at ff_hot and settle and startup_slow at ff_hot must then be repeated. The layout, the declared nominal (239.29 mV) and the extraction follow after that.
