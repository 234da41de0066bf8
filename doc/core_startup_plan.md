# IBAREF core: a start-up kick that stops below the middle root

The start-up injects a kick into the generator loop until the loop conducts. A kick that is larger than the loop can absorb below its middle root carries the loop into the upper, mirror-limited root, and the loop stays there once the kick ends. This plan, with the changes after its review at the end, bounds the kick by the loop's own returned current, so that the kick dies out before the loop current reaches the middle root at every corner where a low root exists. It is written for the denser generator of the screening candidate gen_l20_c10_long (M2 W=2.5 L=20, M1 and M3 W=31 L=9.2, ten mirror copies of W=13 L=6.5, M8 W=11.25), whose sizes are fixed.

## Where the start-up stands

Today MK (pfet_01v8 W=0.42 L=16, gate KICK) feeds NG directly, and MS, a mirror copy on PB, lifts KICK once the mirror conducts. In a scratch transient of the candidate with today's start-up (screening deck's core netlist, ff, 70 C, 1.8 V, 10 us ramp, schematic) the sequence is:

- While VDDA ramps, the gate capacitance of the eleven mirror devices couples PB to VDDA, so the mirror is off and MS carries nothing.
- MK's current flows entirely through M3 and M2. The M2 current is 145 nA at 9.0 us and 691 nA at 10.6 us, with KICK still at 0 V and PB at 1.445 V.
- The middle root at this corner is at 418 nA. When PB falls, the loop is already past it. KICK reaches 1.61 V only at 12.6 us, and VREF ends at 601 mV.

MK gives 766 nA into NG at ff, 70 C and 1.8 V. The largest constant current that the candidate's loop can take at that corner and still keep a state below its middle root is 70 nA (the deficit peak of the root map below). A kick sensed on PB always arrives after the loop has crossed, because PB is the slowest node of the core. The same criterion also explains the earlier finding on today's generator, which latched with MK at L=8 to 10 (1.2 to 1.5 uA) and not at L=12 or longer: its middle root at ff, 70 C is at 1161 nA.

## Root map

Broken-loop DC sweeps of the candidate's generator: a current I forced into NG, and the current that MP5 returns with its drain held at V(NG) (scratch deck, run directly in ngspice, schematic devices, no mismatch). Currents are per branch, that is the M2 current. The design note on the start-up against the root map has the full table and the method.

| Corner | Low root (nA) | Middle root (nA) | Upper root (nA) | Margin, middle over low | Deficit peak (nA) |
|---|---|---|---|---|---|
| ff, 27 C, 1.8 V | 6.2 | 815 | 5119 | 131 | 260 |
| ff, 70 C, 1.8 V | 36.9 | 418 | 4600 | 11.3 | 70 |
| ff, 90 C, 1.8 V | 96.7 | 228 | 4403 | 2.36 | 8.7 |
| ff, 94 C and above | none | none | 4369 | | |
| ss, 0 C, 1.4 V | 0.43 | none | none | | |

Between 92 and 94 C at ff the low root merges with the middle root and disappears. Above that temperature the candidate has only its upper root, and no start-up can hold it in the working state.

## Change

MK no longer feeds NG directly. Its current reaches NG through a pass device, and a copy of M1 takes it away as the loop starts to return current.

| Device | Type | W/L (um) | Connection | Purpose |
|---|---|---|---|---|
| MK | pfet_01v8 | 0.42 / 16 (size kept) | KN from VDDA, gate KICK | Kick current source, 170 nA at ss, 0 C, 1.4 V and 714 nA at ff, 70 C, 1.8 V at the start of a ramp |
| MKS | pfet_01v8 | 2 / 0.5 | KN to NG, gate KICK, body VDDA | Passes the kick into NG while KICK is low. Once KICK is high it isolates MR from NG, so MR never loads the loop in steady state |
| MR | nfet_01v8, 8 fingers | 80 / 1 | KN to VSS, gate NM | Copy of M1 at k = 6.3 (ss, 0 C) to 8.2 (ff, 92 C). It takes k times the loop's returned current from KN, so the net kick into NG is I_MK − k·I_ret and falls to zero before the middle root |
| MKX, MS, ML, MC, MD, CA, MA, MB | | unchanged | | |

The start-up subcircuit gains the port NM. MR adds 80 um² of gate to NM, where M1 already has 285 um².

L=1 is used for MR to keep its area small. Its current against M1's at the same gate voltage is 0.77 of the W/L ratio at ss, 0 C and 1.05 at ff, 90 C (scratch DC run of W=10 L=1 against M1). The trend helps, because MR steals less of the kick at the cold corner, where the kick is needed most.

## Why the kick cannot cross the middle root

While KICK is low, the current into NG is the returned current plus the net kick, so the loop rests where I + (k − 1)·I_ret(I) = I_MK. The net kick is zero where k·I_ret(I) = I_MK, and above that MR pulls current out of NG through MKS. Figures from the root-map sweeps with MK, MKS and MR added beside the broken loop (NG held by a source, KICK at 0 V):

| Corner | I_MK into NG at zero loop current (nA) | k | Loop current at zero net kick (nA) | Kicked state (nA) | Middle root (nA) | Kicked state over middle root | Today's kick: state below the middle root |
|---|---|---|---|---|---|---|---|
| ff, 27 C, 1.8 V | 744 | 6.6 | 305 | 256 | 815 | 0.31 | none |
| ff, 50 C, 1.8 V | 731 | 7.1 | 206 | 182 | 592 | 0.31 | none |
| ff, 70 C, 1.8 V | 714 | 7.6 | 139 | 130 | 418 | 0.31 | none |
| ff, 80 C, 1.8 V | 705 | 7.8 | 112 | 108 | 331 | 0.33 | none |
| ff, 90 C, 1.8 V | 700 | 8.1 | 88 | 89 | 228 | 0.39 | none |
| tt, 27 C, 1.5 V | 290 | 6.8 | 191 | 131 | 895 | 0.15 | 432 nA |
| ss, 0 C, 1.4 V | 170 | 6.3 | 277 | 124 | none | | 187 nA |

Today's kick has no kicked state below the middle root at any ff temperature from 27 C up: it relies on MS alone. The planned kick holds the loop at a third of the middle root or less up to 80 C and at 0.39 of it at 90 C, whatever the release timing. At the low root of ff, 90 C the net kick is already negative (−16 nA), so a kick that arrives on a running loop, after a shallow dip, only brakes it.

At ss, 0 C the kicked state falls from 187 to 124 nA, and the M1 current that pulls PB down with it from 11.9 to 7.4 nA. That costs some start-up time at the cold corner (see the budgets).

## Sequence

### Power-up

- While VDDA ramps, MC holds KICK near VSS and CA lifts ARM, so MD holds KICK there too. MK, MKS and MKX conduct.
- MK's current passes through MKS into NG and starts M3, M2 and, through NM, M1 and MR. MR takes k·I_M1 from KN, so the current into NG falls as the loop's returned current grows, and the loop settles at the kicked state of the table while PB falls.
- MS lifts KICK once PB has fallen. MK, MKS and MKX turn off, KN is pulled to VSS by MR, and the loop relaxes from the kicked state to its low root.

### After a dip

- MD, armed by the rise of VDDA, discharges KICK as before, and the kick repeats the power-up sequence from a collapsed loop (dips to 0.5 V and 0 V).
- After a shallow dip the loop still runs. At ff the net kick at the low root is 452 nA at 70 C and −16 nA at 90 C, and the loop moves only to its kicked state, below the middle root.

### Steady state

KICK sits at VDDA, so MK and MKS are off and KN is at VSS. MR then has no drain voltage and carries only leakage. A scratch transient at tt, 27 C, 1.5 V gives a core current of 45.605 nA over 5 to 6 ms against 45.600 nA with today's start-up, MK at 0.000 pA and MR at 3.1 pA (5.1 pA at ff, 70 C).

## Budgets

| Quantity | Budget | Scratch figure (screening core netlist, schematic, no mismatch) |
|---|---|---|
| Fresh start after a 10 us ramp, ss, 0 C, 1.4 V | under 1.4 ms (limit 2 ms) | 1.15 ms, against 1.09 ms with today's start-up |
| Return after dips to 0.5 V and 0 V for 100 us, ss, 0 C | under 1.5 ms (limit 2 ms) | 1.06 and 1.09 ms from the end of the rise |
| 10 ms ramp, ss, 0 C, 1.4 V | settled at the end of the ramp | settled before the ramp ends |
| Fresh start at ff, 70 C and 90 C, 1.8 V, 10 us ramp | ends in the low root | 238.38 mV with 36.9 nA, 259.47 mV with 96.7 nA, both at the root map's low root |
| Kicked state at ff up to 90 C | under half the middle root | 0.31 to 0.39 |
| Same start with MK four times stronger (W=0.84 L=8) | ends in the low root | low root at ff, 70 C and 90 C |
| Core current, tt, 27 C | under 0.2 nA more than today's start-up | 5 pA more |
| Area | MR 80 um² in the NMOS row, MKS 1 um² in the PMOS start-up row | |

Without MR, with MK feeding NG through MKS, the 10 us ramp at ff, 70 C ends at 601 mV, as today. MR is the device that holds the margin.

## Checks

| Check | What it shows |
|---|---|
| settle at ss_cold and ff_hot, schematic, no mismatch | fresh start within 2 ms, VREF at the reference run |
| startup_slow at ss_cold and ff_hot | start on a 10 ms ramp |
| brownout at ss_cold and ff_hot | every dip of the ladder returned within 2 ms, shallow dips at ff leave the loop in its low root |
| settle at ff, 90 C, 1.8 V | the kicked state holds where the margin of the low root is 2.36 |
| startup_slow at ss, 0 C, 1.4 V | slow start at the cold corner |
| root map with the planned kick, on mismatch samples at ff, 70 and 90 C | kicked state under half the middle root on every sample |

The settle, startup_slow and brownout runs go through `signoff sim` with `--schematic --samples 0` once the candidate's generator, its load and this start-up are in the schematics. The start-up margin rows on mismatch samples at ff_hot remain the sign-off check. The layout of the core is not redrawn in this step. MR and MKS, and the NM port of the start-up, are added to the size table when the candidate is drawn.

## Changes after the review

The plan was given with the specification alone to a reviewer who had no part in it. Its cases S1 to S4 stand in the design review. The plan takes these changes:

- MR's current against M1's at the same gate voltage is 0.27 to 0.31 of their W/L ratio at ss, 0 C and 0.33 to 0.40 at ff, 90 C, not 0.77 and 1.05. The k of 6.3 to 8.2 in the tables is unchanged.
- The root map gains 0 C at 1.8 V, where ss and ff have middle roots of 1281 and 1141 nA, and the checks gain settling at tt and the crossing ff, 70 C, 1.4 V.
- At ss, 0 C KICK reaches VDDA only about 14 ms after the ramp, so MK, MKS and MKX do not turn off at once. MR takes MK's remainder, but MKX still drives 0.3 to 0.9 nA into X in the first millisecond, and a supply step from 1.4 to 1.8 V re-opens it. The brown-out bench gains such a step when the change is built.
- The start-up lands only with the core redrawn from its size table, so that LVS and every extracted row describe the same circuit.
