# Core: temperature coefficient, third attempt

The core of the second attempt meets every row except the trimmed TC. On the schematic at tt, trimmed at 1.5 V and 27 C and swept from 0 to 70 C at 1.4, 1.5 and 1.8 V over 10 mismatch samples, the box TC ranges from 158.6 to 201.1 ppm/C. Two runs at 1.4 V exceed the specification's 200 ppm/C (sample 9 at code 33 with 201.06, sample 6 at code 35 with 200.68). This attempt looked for the cause of the 1.4 V excess and of the code dependence, and tried three changes of the generator. None lowered the worst case, so the core stays as the second attempt left it and the limit is not met.

## Analysis

### Shape of the trimmed curve

Every trimmed curve is a bow with its peak at 20 to 25 C. The box is set by the larger of two drops from the peak: to 0 C (cold drop) and to the minimum above 40 C (hot drop). From the tc_trim runs of the full sign-off:

| VDDA | Samples at code 30 | Samples at code 31 and 32 | Samples at code 33 and 35 |
|---|---|---|---|
| 1.4 V | cold 2.33, hot 2.95 mV, 190 ppm/C | cold 2.47 to 3.04, hot 2.77 to 2.81 mV, 179 to 195 ppm/C | cold 3.12, hot 2.37 to 2.62 mV, 201 ppm/C |
| 1.5 V | cold 2.18, hot 2.94 mV, 189 ppm/C | 177 to 184 ppm/C | cold 2.94, 189 ppm/C |
| 1.8 V | cold 1.74, hot 2.90 mV, 185 ppm/C | 172 to 177 ppm/C | cold 2.49, 159 to 162 ppm/C |

The two drops are nearly equal at codes 31 and 32 and 1.4 V. The curvature alone (about 2.7 mV each side) gives about 175 ppm/C, so no trim code can bring a sample much below that. Mismatch moves a sample's code by up to three steps from 32 and then tilts the curve, which adds up to 25 ppm/C.

### Code dependence

A Vt offset from mismatch is constant in temperature, while the trim term c·VT·ln((B + k)/(B + 32)) is PTAT. Trimming a constant offset of 1 mV with a PTAT correction leaves a tilt of 1 mV/T, which is 15 ppm/C at 224 mV and 300 K. Because the bow is almost symmetric about 25 C, a tilt of either sign widens the box. Samples trimmed up (codes 33 to 35) lose at the cold end and samples trimmed down (code 30) at the hot end.

A change that only adds a PTAT term (M8 width, mirror ratio, base units) is undone by the trim in the same way, so it leaves the trimmed curve unchanged. Only the curvature, the mismatch, or a change that is not PTAT can lower the trimmed TC.

### Supply dependence of the cold end

Sample 9 at code 33 drops by 0.55 mV at 0 C from 1.5 V to 1.4 V, but by only 0.38 mV at 25 C, so the line sensitivity is about 45% higher at the cold end. At 1.8 V the cold end rises by 0.45 mV more than the peak. The best code therefore moves with the supply (31 to 32 at 1.4 V, 33 to 35 at 1.8 V). We did not check the headroom of each device at 1.4 V.

A hand estimate explains the ratio. The generator turns any offset in its loop (the PMOS mirror ratio through channel-length modulation, and M1, whose drain follows VDDA) into VREF by about (mH − mN)/(2mN − mH). At 0 C the generator current is near 1.2 nA, so M2 (W=4 L=16) runs at about 5 nA per square, where the HV slope factor is higher (about 2.2 against 2.1 at 27 C). With mN near 1.55 the factor grows from about 0.5 at 27 C to about 0.8 at 0 C.

## Changes tried

### Denser M2

The DC model of the second attempt pointed at a higher current density in M2. A narrower M2 raises the generator current (W=3 L=16 gives 9.1 nA against 4.8 nA at 27 C), and fewer mirror copies keep the load current, and so M8's density, about as before. The model gave 127 ppm/C at code 32 before trim with M8 at W=11 (against 166 ppm/C for the second attempt), with VREF(32) at 227.7 mV.

| Variant (tc_trim, tt, no mismatch) | VDDA | Trim code | VREF at 0 / 15 / 55 / 70 C (mV) | Box TC |
|---|---|---|---|---|
| Second attempt (M2 W=4, 8 copies, M8 W=12) | 1.4 V | 32 | 221.35 / 223.78 / 221.29 / 221.27 | 179.3 ppm/C |
| M2 W=3, 4 copies, M8 W=11 | 1.4 V | 26 | 222.47 / 224.18 / 221.16 / 221.92 | 193.9 ppm/C |
| M2 W=3, 4 copies, M8 W=11 | 1.5 V | 26 | 223.00 / 224.58 / 221.55 / 222.44 | 193.9 ppm/C |
| M2 W=3, 4 copies, M8 W=11.5 | 1.4 V | 29 | 222.10 / 223.89 / 220.84 / 221.49 | 195.9 ppm/C |
| M2 W=3.5, 6 copies, M8 W=11.5 | 1.4 V | 28 | 221.81 / 223.86 / 220.89 / 221.10 | 195.8 ppm/C |
| M2 W=3.5, 6 copies, M8 W=11.5 | 1.5 V | 28 | 222.34 / 224.26 / 221.26 / 221.55 | 194.3 ppm/C |

The cold drop fell from about 2.6 to 1.7 mV, and the 1.4 V and 1.5 V runs gave the same TC, as the analysis expected. The hot end fell further instead, with a minimum near 60 C about 3 mV under the peak. The DC model did not show that dip, and its cause was not isolated.

### More area in M2

To cut the mismatch, M2 was built from four devices, two in series and two in parallel, and in one run the generator mirror (MP4, MP5) was also made W=32 L=16. Each row is a 10-sample tc_trim run at tt and 1.4 V:

| Variant | Codes | VREF(32) spread | Cold / hot drop | Box TC |
|---|---|---|---|---|
| Second attempt (full sign-off) | 30 to 35 | 222.53 to 224.93 mV | 2.3 to 3.1 / 2.4 to 3.0 mV | 179.2 to 201.1 ppm/C |
| M2 as 2×2 of W=4 L=16 | 32 to 35 | 222.31 to 223.84 mV | 2.8 to 3.3 / 1.4 to 1.8 mV | 179.8 to 212.9 ppm/C |
| M2 as 2 in series of W=8 L=16 | 35 to 38 | 220.87 to 222.41 mV | 3.4 to 4.1 / 1.3 to 1.7 mV | 219.9 to 262.6 ppm/C |
| M2 as 2 in series of W=8 L=16, MP4 and MP5 W=32 L=16 | 34 to 37 | 221.31 to 222.77 mV | 3.3 to 3.8 / 1.4 to 1.8 mV | 210.2 to 244.7 ppm/C |
| M2 as 2×2 of W=3 L=12 (3 samples, run stopped) | 32 to 35 | 222.56 to 223.71 mV | 3.2 to 3.6 / 1.2 to 1.6 mV | 203.7 to 231.6 ppm/C |

The stacked M2 narrows the spread of VREF(32) by about a third and lowers the hot drop by about 1 mV. It also raises the cold drop, so every sample lands cold-heavy and the worst case rises. The larger mirror narrowed the spread little further, so the mismatch that trim turns into tilt comes mostly from M2. The W=8 units also lower VREF(32) by about 2.7 mV, a shift that is not PTAT and that the trim turns into more tilt.

## Result

The limit is not met after three recorded attempts. The schematics and netlists are those of the second attempt, so the full sign-off figures stand: trimmed box TC from 158.6 to 201.1 ppm/C over 30 runs, with two runs above 200 ppm/C at 1.4 V. After the restore we reran these benches on the schematic:

| Bench | Corner | Figure |
|---|---|---|
| tc_trim, 1.4 V, 10 samples | tt | 179.2 to 201.1 ppm/C, same as the full sign-off run |
| trim_steps | ff_hot | 0.188 to 0.773% |
| trim_steps | ss_cold | 0.121 to 0.451% |
| settle | ss_cold | 0.80 ms, started at 95.0% of nominal |
| startup_slow | ff_hot | 0 ms after the ramp, started at 104.3% |
| line | tt | 1.53 %/V |
| supply_current | tt | 47.1 nA, VREF 224.19 mV |
| trim_loop, no mismatch | tt | 0.002% error, DONE high, FAIL low |

The tc_trim runs at 1.5 V and 1.8 V were not repeated.

## Next steps

- The stacked M2 halves the hot drop. It needs a change that lifts the cold end without a PTAT term, for example a denser M2 unit inside the stack, so that the two ends balance at code 32.
- A longer PMOS mirror would lower the supply dependence of the cold end, at the cost of about four times the gate capacitance on PB, which must be checked against settling at ss_cold.
- The DC model has no supply and misses the hot-end dip, so every candidate needs a 10-sample tc_trim run at 1.4 V before it is taken further.
