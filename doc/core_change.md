# IBAREF core, second step: plan of the change

The core meets every row of the specification on its extracted layout except the trimmed TC. This step changes its temperature behaviour within what the specification fixes (a generator of the same two device types, a load that copies it, binary NMOS-switched segments on a fixed base, no load branch switched off), mends the slow return after a brown-out, and redraws the core from its size table. The plan below was written before the change was built, then given with the specification alone to a reviewer who had no part in it. The design review keeps the findings with the tests that cover them.

## Where the core stands

Figures of the extracted core, from the sign-off run on commit daf1f53 unless a run is named.

| Figure | Now | Goal or limit |
|---|---|---|
| Trimmed box TC, tt, 1.4 to 1.8 V, 10 samples | 165.2 to 205.8 ppm/C | limit 200, design target 160 |
| Trimmed box TC, ss_cold and ff_hot, 1.5 V, no mismatch | 295 to 325 and 207 to 208 ppm/C | 200 (project rows) |
| Settling after a 10 us ramp, ss, 0 C | 1.54 ms | limit 2 ms |
| Return after VDDA dips to 0.6, 0.5 and 0 V for 100 us, ss, 0 C | 1.64, 2.58 and 2.71 ms (brownout bench, extracted, this worktree) | 2 ms (project row) |
| Core current, tt, 1.5 V, 27 C | 45.6 nA | limit 100 nA |
| Core current at 70 C (datasheet runs) | 287 nA tt, 443 nA ff | must not rise |

## Brown-out

### Cause

KICK is held near VSS by the NMOS capacitor MC while VDDA ramps from 0 V, so the kick devices MK and MKX see the whole supply as gate drive. After the loop runs, the mirror copy MS holds KICK at VDDA. When VDDA dips, KICK can only fall to about 0.2 V above the dipped supply, through the drain junction and reverse channel of MS, and MC then holds it there: 0.66 V at the end of a 100 us dip to 0.5 V at ss, 0 C. On the rise MK sees about 0.7 V of gate drive instead of 1.3 V, and the loop climbs back without a kick. A path from KICK towards VDDA cannot help, because it conducts only while KICK sits well above the collapsed supply.

### Change

KICK is discharged to VSS by an NMOS that every rise of VDDA arms.

| Device | Type | W/L (um) | Connection | Purpose |
|---|---|---|---|---|
| MD | nfet_01v8 | 4 / 0.5 | KICK to VSS, gate ARM | Discharges KICK while ARM is up |
| CA | pfet_01v8, 4 fingers | 16 / 8 | gate ARM, source, drain and body on VDDA | Couples each rise of VDDA onto ARM (0.87 to 0.92 pF with 1.4 to 1.8 V across it, 0.64 pF with ARM at 0.3 V, ss, 0 C) |
| MA | nfet_01v8, diode | 1 / 1 | ARM to VSS, gate ARM | Takes the coupled current, so ARM decays and MD mirrors a falling current |
| MB | nfet_01v8 | 1 / 0.5 | ARM to VSS, gate VSS | Clamps ARM below VSS through its reversed channel on a fall, and returns it towards VSS while VDDA is low |
| MK | pfet_01v8 | 0.42 / 16 (was 0.42 / 8) | NG from VDDA, gate KICK | Weaker kick into NG, because KICK now starts every rise at VSS |

- A fall of VDDA pulls ARM below VSS, where MB's reversed channel (with the junctions of MA and MB) clamps it near -0.45 V, and MB brings it back to about -0.25 V during a 100 us dip. The rise then lifts ARM to about 0.5 V, MD conducts tens of nanoamperes, and KICK falls from 0.66 V to about 0.25 V within 0.2 ms at ss, 0 C. MD's current follows MA's at a mirror ratio of about 8, and MA's current after the edge falls as n·VT·CA/t, so MD's pull on KICK is under 1 nA after 1 ms. MS carries only about 0.5 nA at ss, 0 C, so MD's tail slows the rise of KICK after the return but does not hold it: on the extracted core KICK is at 1.24 V with VDDA at 1.4 V, 3.3 ms after a rise, with MD at 0.08 nA against MS at 0.46 nA.
- ARM decays only logarithmically after a rise (0.1 to 0.28 V 3 to 5 ms after it), so MD's tail adds about 0.2 nA to the supply 1 ms after a ramp at tt and 0.05 nA after 5 ms. At its DC point MD carries only leakage (about 8 pA at ff, 70 C). The core current is read as the mean over 5 to 6 ms after a 10 us ramp, as supply_current and core_current do.
- With MD, KICK starts every rise near VSS, also a rise onto a loop that a shallow dip left running, so every fast rise of VDDA kicks NG and X again. At ff, 70 C, 1.8 V a kick device of L=8, 9 or 10 then latched the loop in its high-current state (VREF 586 mV) on the fresh start or after a dip, while L=12 and L=16 did not. MK gets L=16, 60% longer than the longest L that latched and twice the shortest; with MK in strong inversion that is 0.63 of the kick of L=10. MKX keeps L=8, because the high-current state is the generator's and the load follows it. The margin is held on mismatch samples by the start-up margin rows, and the re-kick of a running loop by dips to 1.2 and 1.0 V on the brownout ladder, also on mismatch samples.

### Budgets

| Quantity | Budget | Check |
|---|---|---|
| Fresh start after a 10 us ramp, ss, 0 C | 1.6 ms on the extracted core | settle row, 2 ms |
| Return after every dip of the ladder, ss, 0 C | 1.6 ms on the extracted core, 1.7 ms on every mismatch sample | brownout bench: dips to 1.2, 1.0, 0.8, 0.7, 0.6, 0.5 and 0 V for 100 us and to 0 V for 20 us; project rows 2 ms at every corner and on 10 samples at ss_cold and ff_hot |
| A rise onto a running loop (dips to 1.2 and 1.0 V) at ff, 70 C | ends in the low state on every sample | brownout_margin_unreturned, 10 samples at ff_hot |
| KICK after a return, ss, 0 C | within 0.2 V of VDDA 3 ms after the rise, so MK is off | brownout bench, scratch copy with MD and MS currents saved |
| Fresh start at ff, 70 C, 1.8 V | ends in the low state on every sample | startup_margin rows at ff_hot, 10 samples |
| Core current, tt, 27 C, mean over 5 to 6 ms after a 10 us ramp | under 0.2 nA more than today | core_current rows |
| Core current at 70 C, same instant | within 1 nA of today's | supply_current at 70 C |
| Area | CA about 130 um² of gate in the n-well, MD, MA and MB in the NMOS row | layout |
| CPU time of the brownout bench | under 1.5 min a nominal run, so its 23 runs add under 4 min to CI on 8 cores | CI wall time |

Scratch transients of the schematic with these devices (MK at L=16) gave:

| Corner | Fresh start, 10 us ramp | Return from 0.5 V | Return from 0 V | 10 ms ramp |
|---|---|---|---|---|
| ss, 0 C, 1.4 V | 1.30 ms (was 1.22) | 1.20 ms (was 2.75) | 1.25 ms (was 2.26) | ends in the low state |
| tt, 27 C, 1.5 V | 0.18 ms | 0.14 ms | | ends in the low state |
| ff, 70 C, 1.8 V | 0.04 ms, low state | 0.04 ms | 0.04 ms | ends in the low state |

## Temperature

### What sets the worst run

The specification's row binds the worst run, not the nominal die. On the 10 CI samples of the schematic the trimmed TC at tt and 1.4 V spreads from 179.2 to 201.1 ppm/C (third TC attempt's runs), about 20 to 25 ppm/C above the nominal die's 179.6 ppm/C. A sensitivity run of the schematic (scratch deck, run directly in ngspice outside the make targets: a gate-offset source on each device in turn, operating points at 0 to 70 C and codes 31 to 33, tt, 1.4 V) gives the tilt that each device's threshold offset leaves after the code is searched again:

| Device | Residual tilt per mV of threshold offset (mV/mV) | Threshold sigma from the kit's Pelgrom coefficient and its area (mV) | Tilt sigma (mV) |
|---|---|---|---|
| M2 (nfet_g5v0d10v5, 4/16) | 0.282 | 1.025 | 0.289 |
| M8 (nfet_g5v0d10v5, 12/20) | 0.376 | 0.529 | 0.199 |
| MP4 (pfet_01v8 mirror) | 0.272 | 0.518 | 0.141 |
| MP5 | 0.153 | 0.518 | 0.079 |
| M1 | 0.356 | 0.171 | 0.061 |
| M3 | 0.284 | 0.171 | 0.048 |
| M7 stacks (effective) | 0.376 | 0.092 | 0.035 |
| MP6 copies (effective) | 0.126 | 0.183 | 0.023 |
| All, root sum of squares | | | 0.40 |

The code step at code 32 is 0.525 mV and one code changes the tilt by 0.246 mV. A tilt sigma of 0.40 mV over 70 C on 224 mV is about 25 ppm/C. On a bow that is nearly symmetric about 25 C a tilt t widens the box by about t/2, so one sigma adds about 13 ppm/C to the box TC and three sigma about 40 ppm/C. The 10 CI samples agree: their worst is 21.5 ppm/C above the nominal die. Against the design target of 160 ppm/C the nominal die must then be under about 120 ppm/C; against the limit of 200 ppm/C a nominal die of 165 ppm/C needs the sigma cut by about 13%. M2 and M8 carry three quarters of the variance. The kit's nfet_g5v0d10v5 reaches L=20 um, so a larger M2 or M8 at the same W/L needs series devices.

The thresholds of this table take a Pelgrom coefficient for every device. The kit models the mismatch of nfet_g5v0d10v5 by voff, nfactor and toxe, with no threshold term, and 60 mismatch draws of single devices at their own currents give a gate-voltage sigma of 1.40 mV for M2 and 0.68 mV for M8 at 27 C, and a change between 0 and 70 C with a sigma of 0.55 mV for M2 and 0.24 mV for M8. That change is a tilt of its own, which no trim removes. The table therefore understates the spread that M2 and M8 give, and their share of it is larger than three quarters.

### Attempts in this step

Three attempts, each screened with the DC screening deck (design note on the TC screening) and confirmed where named. Figures are from the schematic.

| Attempt | Change | Nominal die, trimmed TC tt / ss / ff (ppm/C) | Level VREF(32) and loop current | What stops it |
|---|---|---|---|---|
| Fourth (curvature, partial body tie) | b_mid: the lower device of every M7 stack in an isolated p-well, its body on the stack midpoint | 164.8 / 291 / 175 (today 179.6 / 304 / 202) | 237.29 mV (+13.1 mV); 47.1 nA, unchanged | On the 10 CI samples 159.4 to 200.3 ppm/C (today 179.2 to 201.1): the worst run does not move. Each of the seven segments needs its own well, which breaks the point-symmetric load array that matches the segments. |
| Fifth (curvature, denser M2) | M2 W=2.5 L=20, M1 and M3 W=31 L=9.2, ten mirror copies W=13 L=6.5, M8 W=11.25 | 147.0 / 270 / 174 | 227.11 mV; 45.5 nA | A 10 us ramp at ff, 70 C, 1.8 V latches the generator in its upper root (601 mV against 238 mV in DC), with the new start-up and with MK at L=16 and L=20; without MK the ramp starts too slowly. |
| Sixth (mismatch, area) | M2 and M8 at four times the gate area as two series devices at twice the width, together and each alone, and a grid of M2 W=10 or 11 with M8 W=26 to 30 | 212.2 at best (M2 alone); 268.7 to 432.7 for the rest | 202 to 211 mV; 18.9 to 36.1 nA | The upper device of a series stack sits with its source above VSS, and its body effect raises the effective threshold of M2: the loop current falls to 19 to 36 nA, the curvature rises and the process offsets grow to -8.8 and +9.3 mV. |

### Change

No size of the generator or the load changes in this step. None of the three attempts lowers the worst run, and the fourth, which lowers the nominal die by 15 ppm/C, costs the matched load array. The temperature work that is built:

- tc_trim takes its code from the FSM and comparator search on the same sample, as trim_loop does, and holds each temperature until VREF has settled to within 0.02 mV at ss, 0 C.
- Two project rows hold the trimmed TC at ss_cold and ff_hot, 1.5 V, no mismatch, to 200 ppm/C.
- The trimmed TC row and the two corner rows stay open with their figures and this analysis until the mismatch of M2 and M8 is cut without the series body effect, or the curvature at the nominal die falls under about 120 ppm/C.

### Budgets

| Quantity | Today (schematic unless named) | Budget in this step |
|---|---|---|
| Core current, tt, 27 C | 47.1 nA (45.6 nA extracted) | under 0.2 nA more |
| Core current at 70 C | 293 nA tt, 456 nA ff (screening deck) | must not rise |
| C/I at ss, 0 C, 1.4 V (screening estimate) | PB 25.5, NG 6.8, NM 6.7, X 4.22, VREF 0.50 ms/V (capacitance over charging current, the time to slew one volt) | no node above today's; the start-up devices add only KICK and ARM |
| M7 current at ss, 0 C | 4.01 nA | at least 2.2 nA |
| Trim range at ss and ff | 22 steps to spare | at least two |
| Largest trim step at ff_hot | 0.773% | 0.85%, every step positive |


## Layout

The core is redrawn by editing the size table of layout/ibaref_core.tcl. CA (four fingers) joins the kick devices in the PMOS start-up row inside the n-well, and MD, MA and MB join ML and MC in the second NMOS row, with ARM on its own trunk. None of them needs matching. No isolated p-well is drawn in this step. DRC, LVS and the core-current row must pass in the core's own configuration, and every row of the whole-circuit configuration simulates the extracted core.

## Benches

| Bench | What it runs | Row |
|---|---|---|
| brownout | a 10 us ramp, then dips of VDDA to 1.0, 0.8, 0.7, 0.6, 0.5 and 0 V for 100 us with 10 us edges, 3.5 ms apart, at every corner; the return into 1% of the settled value, the shallowest dip that cuts the core current to a tenth | brownout_return (2 ms), brownout_unreturned (0), brownout_started (80 to 120% of the nominal) |
| tc_trim | the FSM and comparator search at 1.5 V and 27 C on the same sample, then 0 to 70 C, each temperature held until VREF has settled | tc_trimmed, and project rows at ss_cold and ff_hot (200 ppm/C, 1.5 V) |
| screening deck (make target, outside CI) | DC temperature sweeps at codes 0, 32 and 63 with the loop held in its working state by a .nodeset from a settled transient | none |

A planted fault leaves MD out of copies of the schematic and the layout script, and the brownout row must catch it.
