# Core: temperature screening of candidates

The three TC attempts changed one size at a time and ran each change through tc_trim. This note records a screening of 33 candidates against the second attempt's core with a DC temperature deck, which gives the trimmed TC that the FSM's rule would leave, at every supply and at the three process corners, in about half a minute a candidate. No product size was changed: every candidate lives in the candidate file of the screening deck, and the recommended one is to be carried into the schematics, the size table and the layout as the next core.

## Screening deck

`make screen-tc` (`benches/screen/screen.mk`, outside CI) runs `benches/screen/screen.py` on the candidates of `benches/screen/candidates.toml`, or on those named in `SCREEN_CANDIDATES`. A candidate overrides sizes and body terminals of the second attempt's core (`benches/screen/core_netlist.py` types out its generator and load, and takes the start-up from `spice/`). The core is simulated alone with the trim bus driven through 1 kOhm and VREF loaded by the next stage of the benches.

For each process corner (tt, ss and ff with their own res and cap corners and VDDD):

1. A transient at 27 C, 1.5 V and code 32 starts the core from a 10 us ramp and runs 5 ms. The run fails if VREF still moves by more than 0.05 mV over the last 0.5 ms.
2. The voltages of PB, NG, NM, X, VREF and KICK at its end become a `.nodeset`, with PB and KICK kept at their distance from VDDA. The `.op` at that nodeset must give VREF within 0.1 mV of the transient, or the candidate fails. Every candidate below met this within 0.002 mV.
3. An operating point at each of the 64 codes at 27 C and 1.5 V, and at ff also at 70 C and 1.8 V for the trim steps.
4. A DC sweep from 0 to 70 C in 5 C steps at codes 0, 32, 63 and the trimmed code, at VDDA 1.4, 1.5 and 1.8 V. A VREF under 0.1 V anywhere fails the candidate, because the core has then fallen to its zero-current state.
5. At ff, a second transient from a 10 us ramp at 70 C and 1.8 V, whose final VREF is compared with the DC sweep at that point. It shows whether the start-up latches the loop in its upper root, which the DC sweeps cannot see.

The trimmed code is the highest code whose VREF at 1.5 V and 27 C is below the target, as the FSM leaves it. The target is the declared nominal of 224.19 mV, or the candidate's own VREF(32) at tt when that is more than one step away from it. The same target trims the ss and ff runs, so their figures carry the process offset as tilt, as the sign-off's corner runs do.

The deck prints the box TC, the cold drop (peak to 0 C) and the hot drop (peak to the lowest point above 40 C) of every sweep, the core current at 0, 25 and 70 C, the process offsets of VREF(32), the trim steps at ff_hot and the trim range at ss and ff.

For the second attempt's core it gives 179.6 ppm/C at 1.4 V (code 31), against 179.3 ppm/C from tc_trim at the same supply without mismatch (third attempt), 47.15 nA against 47.1 nA from supply_current, and a largest step of 0.773% at ff_hot against 0.773% from trim_steps, all on the schematic.

### C/I of the slow nodes

Each node's capacitance is estimated from the sizes: gate area at the full oxide capacitance (8.3 fF/um² thin, 3.0 fF/um² thick), drain and source junctions from the netlist's ad and pd (1.0 fF/um², 0.1 fF/um), the 2 pF next stage on VREF, and for an isolated p-well a well junction of 0.1 fF/um² over the device plus 1 um each side. The current is that of the branch which charges the node at ss, 0 C and 1.4 V: the M2 current for PB, NG and NM and the M7 current for X and VREF. The estimate omits wiring and the subthreshold reduction of the gate capacitance, so only the ratio to the second attempt is used.

## Candidates

Only the overrides against the second attempt are listed. "Bottom" is the lower device of each M7 stack (source on VREF or its segment), "top" the upper one (drain on X), and MID is the stack midpoint (MIDB or MIDk).

| Candidate | Overrides |
|---|---|
| today | none (MP4, MP5, MP6 W=16 L=8, 8 copies, M1 and M3 W=48 L=8, M2 W=4 L=16, M8 W=12 L=20, units two W=0.5 L=20, B=34) |
| a_source | top body on MID |
| a_source_w15 | top body on MID, M8 W=15 |
| a_vref | top body on VREF |
| a_vref_w14 | top body on VREF, M8 W=14 |
| b_source | bottom body on its source (VREF or the segment) |
| b_mid | bottom body on MID |
| b_mid_w11 | bottom body on MID, M8 W=11 |
| b_mid_w13 | bottom body on MID, M8 W=13 |
| m3_vref | M3 body on VREF |
| m8_w9 | M8 W=9 |
| m8_w15 | M8 W=15 |
| copies10 | 10 copies |
| c10_low | 10 copies, M1 and M3 W=45.5 |
| c12_low | 12 copies, M1 and M3 W=43.5 |
| c10_m13 | 10 copies, mirror W=13 L=6.5, M1 and M3 W=45 |
| c12_m11 | 12 copies, mirror W=11 L=5.5, M1 and M3 W=43 |
| c12_m11_bmid | as c12_m11, bottom body on MID |
| b_mid_c10_low | bottom body on MID, 10 copies, M1 and M3 W=45.5 |
| m2_w5_l20 | M2 W=5 L=20 |
| m2_w3 | M2 W=3 |
| gen_w2p5 | M2 W=2.5, M1 and M3 W=34.5 |
| gen_w2 | M2 W=2, M1 and M3 W=29.4 |
| gen_l20_w11p5 | M2 W=2.5 L=20, M1 and M3 W=29.4, M8 W=11.5 |
| gen_l20_c10 | M2 W=2.5 L=20, M1 and M3 W=27, 10 copies, mirror W=13 L=6.5, M8 W=11.5 |
| gen_l20_c10_w12 | as gen_l20_c10 with M8 W=12 |
| gen_l20_c10_w11p25 | as gen_l20_c10 with M8 W=11.25 |
| gen_l20_c10_long | as gen_l20_c10_w11p25 with M1 and M3 W=31 L=9.2 |
| bmid_gen_l20_c10 | as gen_l20_c10 with M8 W=11.75, bottom body on MID |
| gen_l20_c12 | M2 W=2.5 L=20, M1 and M3 W=25.5, 12 copies, mirror W=11 L=5.5, M8 W=11.5 |
| u042_w10p5, u042_w11, b_mid_u042_w10p5, b_mid_u042_w11 | units W=0.42 with M8 W=10.5 or 11, with and without the bottom body on MID |

## Results

Every figure below comes from `make screen-tc` on the schematic netlists that the screening deck types out, run on the worktree h-tcscreen over commit daf1f53 with the deck of this note. The TC columns are the worst box TC of the trimmed code over 1.4, 1.5 and 1.8 V. The drops are those of the trimmed code at tt and 1.4 V. The C/I column gives PB / NG / NM / X / VREF in ms/V at ss, 0 C (capacitance over charging current, the time to slew one volt). The range column is the smaller number of steps to spare at either end of codes 0 to 62 around VREF(32) at ss and ff. The hot start column tells where a 10 us ramp at ff, 70 C and 1.8 V leaves VREF ("not run" for candidates screened before that check was added).

| Candidate | VREF(32) tt (mV) | Trimmed TC tt (ppm/C) | Cold / hot drop at 1.4 V (mV) | Trimmed TC ss | Trimmed TC ff | Offset of VREF(32) ss / ff (mV) | Core current tt, 27 C (nA) | Core current 70 C tt / ff (nA) | M7 current ss, 0 C (nA) | C/I (ms) | Largest step ff_hot (%) | Range (steps) | Hot start |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| today | 224.19 | 179.6 | 2.58 / 2.79 | 304 | 202 | -7.1 / +7.2 | 47.1 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.22 / 0.50 | 0.773 | 22 | low root |
| a_source | 241.61 | 364.0 | 6.12 / 1.70 | 438 | 355 | -7.4 / +7.6 | 47.1 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.22 / 0.50 | 0.696 | 22 | not run |
| a_source_w15 | 231.56 | 221.7 | 3.56 / 1.68 | 358 | 121 | -7.5 / +7.6 | 47.2 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.27 / 0.50 | 0.752 | 22 | not run |
| a_vref | 240.17 | 251.6 | 4.20 / 0.89 | 352 | 217 | -7.4 / +7.6 | 47.1 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.22 / 0.64 | 0.733 | 22 | not run |
| a_vref_w14 | 233.17 | 199.2 | 3.22 / 2.05 | 323 | 149 | -7.5 / +7.6 | 47.2 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.25 / 0.64 | 0.774 | 22 | not run |
| b_source | 237.04 | 176.3 | 2.64 / 2.90 | 286 | 195 | -7.3 / +7.3 | 47.1 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.22 / 0.50 | 0.768 | 22 | not run |
| b_mid | 237.29 | 164.8 | 2.71 / 2.59 | 291 | 175 | -7.3 / +7.3 | 47.1 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.22 / 0.50 | 0.756 | 22 | low root |
| b_mid_w11 | 241.24 | 174.2 | 2.92 / 1.50 | 304 | 157 | -7.2 / +7.4 | 47.1 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.21 / 0.50 | 0.735 | 22 | not run |
| b_mid_w13 | 233.66 | 234.0 | 2.55 / 3.79 | 280 | 256 | -7.3 / +7.3 | 47.2 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.24 / 0.50 | 0.776 | 22 | not run |
| m3_vref | 243.21 | 14979.6 | 175.44 / 172.25 | 17612 | 12677 | -9.0 / +11.5 | 335.2 | 28671 / 63517 | 46.08 | 2.2 / 0.6 / 0.6 / 0.37 / 0.04 | 1.402 | 23 | not run |
| m8_w9 | 236.89 | 355.0 | 5.77 / 2.55 | 404 | 398 | -7.0 / +7.3 | 47.1 | 293 / 455 | 4.01 | 25.5 / 6.8 / 6.7 / 4.18 / 0.50 | 0.705 | 22 | not run |
| m8_w15 | 214.37 | 418.6 | 2.15 / 6.05 | 352 | 495 | -7.2 / +7.2 | 47.2 | 293 / 456 | 4.01 | 25.5 / 6.8 / 6.7 / 4.27 / 0.50 | 0.830 | 22 | not run |
| copies10 | 226.24 | 133.8 | 2.05 / 2.10 | 253 | 174 | -7.1 / +7.2 | 56.5 | 351 / 546 | 5.01 | 29.8 / 6.8 / 6.7 / 3.38 / 0.40 | 0.799 | 22 | not run |
| c10_low | 224.75 | 162.0 | 2.53 / 2.38 | 294 | 175 | -7.1 / +7.2 | 48.0 | 302 / 468 | 4.23 | 35.2 / 7.7 / 7.6 / 4.00 / 0.48 | 0.780 | 22 | not run |
| c12_low | 225.16 | 158.3 | 2.47 / 2.08 | 285 | 168 | -7.1 / +7.3 | 48.8 | 311 / 480 | 4.42 | 46.2 / 8.4 / 8.4 / 3.83 / 0.46 | 0.786 | 22 | not run |
| c10_m13 | 224.45 | 169.1 | 2.63 / 2.42 | 302 | 192 | -7.2 / +7.3 | 46.5 | 294 / 451 | 4.09 | 24.9 / 7.8 / 7.8 / 4.13 / 0.49 | 0.776 | 22 | low root |
| c12_m11 | 224.85 | 166.1 | 2.59 / 2.07 | 295 | 168 | -7.2 / +7.3 | 47.2 | 302 / 461 | 4.26 | 24.3 / 8.7 / 8.6 / 3.97 / 0.47 | 0.782 | 22 | low root |
| c12_m11_bmid | 237.95 | 165.4 | 2.73 / 1.87 | 287 | 132 | -7.3 / +7.5 | 47.2 | 302 / 461 | 4.26 | 24.3 / 8.7 / 8.6 / 3.97 / 0.47 | 0.764 | 22 | not run |
| b_mid_c10_low | 237.85 | 161.5 | 2.67 / 2.18 | 284 | 151 | -7.3 / +7.4 | 48.0 | 302 / 468 | 4.23 | 35.2 / 7.7 / 7.6 / 4.00 / 0.48 | 0.763 | 22 | not run |
| m2_w5_l20 | 223.96 | 187.7 | 2.55 / 2.92 | 302 | 209 | -7.3 / +7.4 | 46.0 | 285 / 450 | 3.90 | 26.2 / 7.2 / 6.9 / 4.34 / 0.52 | 0.771 | 22 | not run |
| m2_w3 | 229.82 | 361.8 | 3.06 / 4.29 | 150 | 766 | -6.6 / +7.0 | 88.1 | 571 / 999 | 8.39 | 12.2 / 3.2 / 3.2 / 2.02 / 0.24 | 0.876 | 22 | not run |
| gen_w2p5 | 224.47 | 188.6 | 2.20 / 2.94 | 266 | 214 | -6.6 / +6.7 | 48.6 | 303 / 475 | 4.41 | 23.2 / 4.4 / 4.5 / 3.83 / 0.46 | 0.778 | 22 | upper root |
| gen_w2 | 224.41 | 183.0 | 2.11 / 2.85 | 250 | 207 | -6.3 / +6.4 | 48.2 | 311 / 492 | 4.57 | 22.4 / 3.6 / 3.7 / 3.70 / 0.44 | 0.781 | 22 | upper root |
| gen_l20_w11p5 | 226.09 | 165.4 | 2.07 / 2.60 | 257 | 222 | -6.6 / +6.8 | 47.2 | 299 / 488 | 4.38 | 23.3 / 3.9 / 3.9 / 3.86 / 0.46 | 0.770 | 22 | not run |
| gen_l20_c10 | 225.83 | 162.8 | 2.42 / 2.55 | 284 | 183 | -6.7 / +6.8 | 44.1 | 275 / 429 | 4.14 | 24.6 / 4.7 / 4.8 / 4.08 / 0.49 | 0.760 | 22 | not run |
| gen_l20_c10_w12 | 223.95 | 197.9 | 2.38 / 3.08 | 279 | 220 | -6.7 / +6.8 | 44.1 | 275 / 429 | 4.14 | 24.6 / 4.7 / 4.8 / 4.08 / 0.49 | 0.771 | 22 | not run |
| gen_l20_c10_w11p25 | 226.80 | 156.5 | 2.46 / 2.30 | 287 | 165 | -6.7 / +6.8 | 44.1 | 275 / 429 | 4.14 | 24.6 / 4.7 / 4.8 / 4.07 / 0.49 | 0.755 | 22 | upper root |
| gen_l20_c10_long | 227.11 | 147.0 | 2.30 / 2.32 | 270 | 174 | -6.6 / +6.8 | 45.5 | 282 / 441 | 4.33 | 23.5 / 5.9 / 5.9 / 3.89 / 0.47 | 0.758 | 22 | upper root |
| bmid_gen_l20_c10 | 238.00 | 158.5 | 2.51 / 2.62 | 269 | 177 | -6.8 / +7.0 | 44.1 | 275 / 429 | 4.14 | 24.6 / 4.7 / 4.8 / 4.08 / 0.49 | 0.748 | 22 | upper root |
| gen_l20_c12 | 225.94 | 163.8 | 2.57 / 2.38 | 294 | 172 | -6.8 / +6.9 | 43.4 | 271 / 413 | 4.13 | 25.0 / 5.4 / 5.4 / 4.09 / 0.49 | 0.759 | 22 | not run |
The four candidates with W=0.42 units stopped at ss before the first time step (design note on the NV load unit width), so they have no figures.

The core current at 70 C is read at code 32 from the 1.5 V sweep at tt and the 1.8 V sweep at ff. The largest step at ff_hot stays between 0.70% and 0.83% in every candidate but m2_w3 (0.876%) and m3_vref (1.402%). Every step is positive at tt, ss and ff at 27 C and at ff_hot, with the smallest between 0.135% and 0.199%, except in m3_vref, which has a negative step at ff_hot. Every candidate covers its untrimmed VREF(32) at ss and ff with at least 22 steps to spare.

## What each lever did

### Body ties of the NV load units

- A full tie of the upper device (a_source) raises VREF(32) by 17.4 mV, and a tie to VREF (a_vref) by 16.0 mV. Both tilt the output strongly PTAT (cold drop 6.1 and 4.2 mV against 1.7 and 0.9 mV hot), and after the tilt is taken out again with a wider M8 (a_source_w15, a_vref_w14) the sum of the two drops is no smaller than today's. Neither lowers the curvature.
- The lower device on its own source (b_source) raises VREF(32) by 12.8 mV and leaves the curvature as it was (176.3 ppm/C).
- The lower device with its body on the stack midpoint (b_mid) forward-biases its body by the drain-source voltage of that device, a few tens of millivolts. It raises VREF(32) by 13.1 mV to 237.29 mV, keeps the tilt balanced at M8 W=12, and lowers the trimmed TC to 164.8 ppm/C at tt, 291 at ss and 175 at ff. Currents and C/I are those of today, because the wells sit on the stack midpoints, which no slow node depends on.
- M3's body on VREF (m3_vref) lowers the generator's ΔVt, as expected: the core current rises from 47.15 to 335.2 nA at 27 C and to 28.7 uA at 70 C. It misses the current rows by far and was not taken further. Other M3 body nodes were not screened.

### Load current density

The curvature falls with the current density of the load, as the second attempt found. Ten copies with the generator unchanged (copies10) give 133.8 ppm/C, but at 56.5 nA and 351 nA at 70 C. At the same core current the generator current must fall, which raises the C/I of PB, NG and NM: with ten or twelve copies and M1 and M3 narrowed to hold the current (c10_low, c12_low) the trimmed TC is 158 to 162 ppm/C, with PB at 35 to 46 ms and NG and NM at 7.6 to 8.4 ms against 25.5, 6.8 and 6.7 ms today. A smaller mirror unit (c10_m13, c12_m11) brings PB back under today's but not NG and NM, and gives 166 to 169 ppm/C. M8's width alone only tilts the output (m8_w9, m8_w15): a change of 3 um in W moves the balance of the two drops by about 3 to 4 mV, so M8 W is the knob that re-zeroes the tilt of every other change, not a curvature lever.

### Current density and area of M2

- A single larger M2 at the same W/L (m2_w5_l20, area 100 um²) raises the curvature slightly, 187.7 against 179.6 ppm/C.
- A denser M2 at the same core current (M2 W/L 0.156 or 0.125, with M1 and M3 narrowed) gives the lowest curvature of the screening. With ten copies of a smaller mirror unit, M1 and M3 W=31 L=9.2 and M8 W=11.25 (gen_l20_c10_long) the trimmed TC is 147.0 ppm/C at tt, with every current, C/I, step and range figure within today's and process offsets of -6.6 and +6.8 mV. The longer M1 and M3 at the same W/L lower it from 156.5 ppm/C (gen_l20_c10_w11p25) by a cold drop 0.16 mV smaller at every supply.
- Every candidate with a denser M2 latches in the upper root of the generator loop when started at ff, 70 C and 1.8 V, at 585 to 622 mV (design note on a denser M2 and the upper root at ff_hot). These candidates are out until the low root has margin at ff above 70 C.

### Supply dependence of the cold end

No candidate matched drain voltages (M3 against M7, M1 against the load), so this lever was not screened. In every candidate with a balanced tilt the cold drop at 1.4 V exceeds that at 1.5 V by 0.09 to 0.17 mV (0.136 mV today), and 1.4 V is the worst supply in every candidate under 200 ppm/C. The smaller mirror units with more copies (c12_m11, 0.092 mV) come lowest, which points at the mirror's drain voltages. This lever remains open.

## Confirmation in transient

Two candidates were copied into spice/ (core netlist only) with the core's layout entry of the sign-off configuration commented out, so that the schematic was simulated, and with the declared nominal set to the candidate's own VREF(32) for the run. Everything was restored afterwards. Runs of `signoff sim signoff/ibaref.toml BENCH --corner CORNER --samples 0` on the worktree h-tcscreen over commit daf1f53, schematic, outside the make targets. tc_trim at 1.4 V was run with `--samples 10 --at vdd=1.4`, the same 10 samples as CI.

| Figure | Second attempt (third TC attempt's runs) | b_mid | gen_l20_c10_long |
|---|---|---|---|
| Declared nominal for the run | 224.19 mV | 237.29 mV | 227.11 mV |
| settle, ss_cold | 0.80 ms, 95.0% | 1.126 ms, 95.2% | 1.003 ms, 95.5% |
| settle, ff_hot | not recorded | 0.041 ms, 104.4% | upper root, 264.9% (missed) |
| startup_slow, ff_hot | 0 ms, 104.3% | 0 ms, 104.4% | 0 ms, 105.0% |
| tc_trim, tt, 1.4 V, 10 samples | 179.2 to 201.1 ppm/C, codes 30 to 35 | 159.4 to 200.3 ppm/C, codes 30 to 35 | not run |
| VREF(32) at 1.5 V over the 10 samples (count of tc_trim) | 222.53 to 224.93 mV | 235.57 to 238.16 mV, sigma 0.75 mV | not run |

b_mid lowers the best sample by about 20 ppm/C but not the worst: sample 6 trims to code 35 and gives 200.3 ppm/C, one run above the specification's 200 ppm/C. Two samples at code 32 give 182.9 and 194.8 ppm/C, so mismatch changes the curvature and tilt of a sample and not only its level, and the 10-sample spread above the nominal (about 35 ppm/C) is larger than the curvature that any candidate removed. Settling at ss_cold is 0.33 ms slower than the second attempt's schematic.

The DC screening cannot estimate mismatch. With the kit's mismatch switch set and a different seed for each run, the operating point of the core moved by only 0.03 mV over three seeds, and signoff's own supply_current samples moved by the same small amount, while tc_trim's samples spread by 2.6 mV. We did not find why, so the screening deck carries no mismatch figure, and the sigma above comes from tc_trim.

## Which constraints each candidate misses

- Trimmed TC at tt on the nominal die at most 160 ppm/C: met only by copies10, c12_low, gen_l20_c10_w11p25, gen_l20_c10_long and bmid_gen_l20_c10. The one candidate run on the 10 CI samples (b_mid) misses it there.
- Core current at 70 C not above today's (293 nA tt, 456 nA ff on the schematic in this deck): missed by copies10, c10_low, c12_low, c10_m13 (293.9 nA at tt), c12_m11, c12_m11_bmid, b_mid_c10_low, gen_w2p5, gen_w2, gen_l20_w11p5, m2_w3 and m3_vref.
- Core current at 27 C near 45 nA and under 100 nA: copies10 (56.5 nA) and m2_w3 (88.1 nA) are far from 45 nA, and m3_vref (335.2 nA) is over the limit.
- C/I of a node above today's: PB in copies10, c10_low, c12_low, b_mid_c10_low and m2_w5_l20; NG and NM in c10_low, c12_low, c10_m13, c12_m11, c12_m11_bmid, b_mid_c10_low and m2_w5_l20; X in a_source_w15, a_vref_w14, b_mid_w13, m8_w15 and m2_w5_l20 (by 1 to 3%); VREF in a_vref, a_vref_w14 (well on VREF) and m2_w5_l20.
- Largest step at ff_hot at most 0.85% with every step positive: m2_w3 and m3_vref miss it.
- Process offsets of VREF(32) within 6 mV: none; the denser-M2 family comes closest (-6.3 to -6.8 and +6.4 to +6.9 mV).
- Mismatch sigma no larger than today's: b_mid measured 0.75 mV over the 10 CI samples; for the others it is unknown. The denser-M2 family has smaller M2, M1 and M3 and would need a measurement.
- Start-up at ff_hot: every denser-M2 candidate latches in the upper root.

## Recommendation

- Take the bottom-body tie (b_mid) into the next core: the lower device of every M7 stack in an isolated p-well with its body on the stack midpoint, M8 W=12, B=34, and the declared nominal moved to its VREF(32) of 237.29 mV. It is the only candidate that keeps every current and C/I figure of today and starts at both corners, and it lowers the nominal trimmed TC by 15 ppm/C. The isolated wells cost area in the load array, which the layout has to show.
- The worst of the 10 CI samples does not move with it, so the design target of 160 ppm/C is not reachable by curvature alone in this screening. The mismatch that changes a sample's curvature has to be found and cut, which needs a mismatch-capable screening (a per-sample transient or a sensitivity run) before more sizes are screened.
- The denser-M2 family reaches 147 ppm/C on the nominal die and is the next lever once the upper root is moved out of the ff corner, for example by a start-up kick that stops below the upper root or a generator whose low root holds at ff up to 110 C.
