# Core: root map of the generator loop and a start-up bounded by it

The generator loop has a low root (the working point), an unstable middle root and an upper, mirror-limited root. We mapped the three roots of the denser candidate generator (gen_l20_c10_long: M2 W=2.5 L=20, M1 and M3 W=31 L=9.2, ten mirror copies of W=13 L=6.5) and of today's generator, and checked the start-up of the plan of the start-up against the middle root in transients.

## Method

The loop is broken at NG. A current I is forced into NG, which sets NG and NM through M3 and M2, and MP5's drain is held at V(NG) by a controlled source. The current that MP5 returns, I_ret, is read at 100 points a decade from 0.1 nA to 100 uA. A root is a crossing of I_ret = I: falling for the low and upper roots, rising for the middle root. Points with V(NG) above VDDA are dropped. Currents are per branch (the M2 current). The deficit peak is the largest I − I_ret between the low and the middle root, which is the largest constant kick into NG that still leaves the loop a state below its middle root.

These are scratch decks with the kit's corner models, run directly in ngspice outside the make targets, schematic devices, no mismatch. The low roots agree with settled transients of the same core (M2 current 36.87 nA at ff, 70 C, 96.68 nA at ff, 90 C and 0.43 nA at ss, 0 C), and the upper root with a latched one (4.56 uA against 4.60 uA at ff, 70 C).

## Root map

| Generator | Corner | Low root (nA) | Middle root (nA) | Upper root (nA) | Margin, middle over low | Deficit peak (nA) |
|---|---|---|---|---|---|---|
| Candidate | ff, 27 C, 1.8 V | 6.2 | 815 | 5119 | 131 | 260 |
| Candidate | ff, 50 C, 1.8 V | 16.8 | 592 | 4823 | 35.3 | 147 |
| Candidate | ff, 70 C, 1.8 V | 36.9 | 418 | 4600 | 11.3 | 70 |
| Candidate | ff, 80 C, 1.8 V | 56.2 | 331 | 4499 | 5.9 | 37 |
| Candidate | ff, 90 C, 1.8 V | 96.7 | 228 | 4403 | 2.36 | 8.7 |
| Candidate | ff, 92 C, 1.8 V | 115 | 197 | 4385 | 1.71 | 3.4 |
| Candidate | ff, 94, 100 and 110 C, 1.8 V | none | none | 4369, 4312, 4227 | | |
| Candidate | tt, 27 C, 1.5 V | 3.8 | 895 | 2364 | 235 | 309 |
| Candidate | ss, 0 C, 1.4 V | 0.43 | none | none | | |
| Today's | ff, 27 C, 1.8 V | 8.2 | 1998 | 9648 | 243 | 693 |
| Today's | ff, 70 C, 1.8 V | 45.9 | 1161 | 8760 | 25.3 | 266 |
| Today's | ff, 90 C, 1.8 V | 93.1 | 831 | 8416 | 8.9 | 124 |
| Today's | ff, 110 C, 1.8 V | 236 | 445 | 8109 | 1.88 | 10.4 |

- The candidate's low root merges with its middle root between 92 and 94 C at ff. Above that it has only the upper root, and no start-up can keep it in the working state. Today's generator keeps its low root at 110 C.
- At ff, 70 C the candidate's margin is 11.3 against 25.3 for today's generator, and its deficit peak is 70 nA against 266 nA.
- At ss, 0 C and 1.4 V the candidate has no middle root. The ratio I_ret/I falls to 0.06 near 100 nA and rises only to 0.51 at 1 uA before the supply runs out.
- Today's MK (W=0.42 L=16) gives about 765 nA into NG at ff and 1.8 V from 27 to 110 C. That is above the deficit peak at every ff temperature, for both generators. Today's generator still starts because its middle root (1161 nA at 70 C) is above the kick itself. The candidate's (418 nA) is not, and the 10 us ramp at ff, 70 C latches it at 601 mV.

## Start-up

MK feeds NG through a pass device MKS (pfet_01v8 W=2 L=0.5, gate KICK), and MR (nfet_01v8 W=80 L=1, gate NM) takes k times the M1 current out of the node between them. While KICK is low the loop rests where I + (k − 1)·I_ret(I) = I_MK. The plan of the start-up against the middle root has the sizes, the sequence and the budgets.

| Corner | k | Loop current at zero net kick (nA) | Kicked state (nA) | Kicked state over middle root |
|---|---|---|---|---|
| ff, 27 C, 1.8 V | 6.6 | 305 | 256 | 0.31 |
| ff, 70 C, 1.8 V | 7.6 | 139 | 130 | 0.31 |
| ff, 90 C, 1.8 V | 8.1 | 88 | 89 | 0.39 |
| ss, 0 C, 1.4 V | 6.3 | 277 | 124 | no middle root |

In a scratch transient with MK feeding NG through MKS and no MR, the 10 us ramp at ff, 70 C still ends at 601 mV. With MR, and with MK made four times stronger (W=0.84 L=8), it ends in the low root at 70 and 90 C.

## Transient results

The candidate's generator and load (M8 W=11.25) and the planned start-up were put into a working copy of the schematics of commit c92c5f3, netlisted with `make netlists` and simulated with `signoff sim signoff/ibaref.toml BENCH --corner C --schematic --samples 0`. The working copy was not committed, and the layout was not touched. Settling and return times are into the 1% band.

| Run | VREF at the end (mV) | Settling or return |
|---|---|---|
| settle, ss_cold (10 us ramp) | 216.79 | 1.14 ms |
| settle, ff_hot (10 us ramp) | 238.38 | 0.06 ms |
| startup_slow, ss_cold (ss, 0 C, 1.4 V, 10 ms ramp) | 216.68 | settled before the end of the ramp |
| startup_slow, ff_hot (10 ms ramp) | 238.38 | settled before the end of the ramp |
| brownout, ss_cold | 216.8 after every dip | 1.06 ms after the dip to 0.5 V, 1.10 ms after 0 V for 100 us, 1.08 ms after 0 V for 20 us, none unreturned |
| brownout, ff_hot | 238.38 after every dip | 0.045 ms after 0.5 V, 0.058 ms after 0 V, none unreturned |
| settle, ff, 90 C, 1.8 V (`--at temp=90`) | 259.47 | low root, see below |
| brownout, ff, 90 C, 1.8 V | 259.47 after every dip | 0.066 ms after 0.5 V, 0.080 ms after 0 V, none unreturned |
| settle, ff, 110 C, 1.8 V (`--at temp=110`) | 613.7 | upper root, as the root map predicts |

With today's start-up the candidate ended at 601 mV at ff_hot (scratch transient of the screening core netlist, and the design note on the upper root in the screening).

At ff, 90 C the settle bench prints no settling time. Its reference run, which pushes 50 nA into NG for 200 us into a loop that is already running, ends at 607.7 mV, in the upper root. 50 nA is six times the deficit peak at that corner. The run from the 10 us ramp itself ends at 259.47 mV, the low root of the map (96.7 nA).

The mismatch rows ran with `--samples 10` on the same working copy. On all ten samples at ss_cold and ff_hot the 10 us ramp ends in the low root (started_pct 96.1 to 107.2%, final error at most 0.011%). Settling takes 1.07 to 1.24 ms at ss_cold and 0.059 to 0.063 ms at ff_hot. The longest brown-out return is 1.20 ms (ss_cold, sample 9), and no dip is left unreturned.

## Not run

- The extracted core. MR, MKS and the NM port of the start-up are not in the layout script.
- The root map on mismatch samples, and a mismatch run at ff, 90 C.
- A settle bench whose reference run is valid where the deficit peak is below the bench's 50 nA forced start (ff above about 75 C).
