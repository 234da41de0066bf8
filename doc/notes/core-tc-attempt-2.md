# Core: temperature coefficient, second attempt

The first cut trimmed to a box TC of about 410 to 470 ppm/C at tt (0 to 70 C), against the specification's limit of 200 ppm/C. VREF at code 32 bowed by about 5 mV with its peak near 30 C. This note records the second attempt: what caused the bow, what was changed, and the figures before and after.

## Analysis

We split the loop open to look at the bow without the convergence trouble of `.op`. A current I is forced into NG, the generator's M1 current is read, and the loop closes where the two are equal. A copy of the load at the load's current gives VREF. This DC model reproduced the first cut's transient figures (173.7 mV against 173.8 mV at 27 C, box 397 ppm/C against 410 ppm/C) in two seconds a run, so sizes could be swept quickly.

The cause is the slope factor of nfet_g5v0d10v5, which depends on current density and temperature in the kit's model. Diode-connected devices at fixed current density gave:

| Device | Current density | n at 0 / 35 / 70 C | VGS bow over 0 to 70 C |
|---|---|---|---|
| nfet_01v8 W=48 L=8 | 0.1 to 50 nA per square | 1.43 to 1.64, flat within 0.04 | under 0.2 mV |
| nfet_g5v0d10v5 W=2 L=8 | 0.1 nA per square | 1.86 / 1.62 / 1.47 | 2.3 mV |
| nfet_g5v0d10v5 W=2 L=8 | 1 nA per square | 2.23 / 2.08 / 1.89 | 2.2 mV |
| nfet_g5v0d10v5 W=2 L=8 | 10 nA per square | 2.25 / 2.23 / 2.18 | 0.3 mV |
| nfet_g5v0d10v5 W=2 L=8 | 50 nA per square | 2.16 / 2.16 / 2.15 | 0.0 mV |

The NV devices behave as the paper assumes. The HV device does not: between about 0.1 and 3 nA per square its slope factor falls by 10 to 15% from 0 to 70 C, far below moderate inversion. Because the branch current rises about 35 times over the range, an HV device sweeps through that region. In the first cut M8 ran at about 5 nA per square at 27 C (0.9 at 0 C), so its VGS bowed and the generator's current did not carry a matching bow. Sizing M8 for zero tilt could not remove it (best 387 ppm/C over M8 widths of 2 to 200 um).

Sweeps of the DC model then showed:
- A higher current density in M8 lowers the curvature until about 110 nA per square at 27 C, where moderate inversion at 70 C bends it the other way.
- M8's density and the load tilt are coupled. A smaller M8 raises the PTAT slope, so the NV load must then carry more current per unit, either from more mirror copies or from a smaller unit W/L.
- Lowering the generator current to 0.2 to 1 nA reached 50 to 80 ppm/C, but that current leaves too little for settling at ss, 0 C.
- Channel lengths above 20 um are outside the kit's model bins for both device types, so a smaller NV unit had to be a series stack.
- Tying the NV load body to VREF raises VREF to about 240 mV but reduced the curvature only a little (331 against 387 ppm/C at the best M8 width of the sweep). The body stays at VSS, so the trim coefficient and base stay as they were.

## Changes

| Device | First cut | Second attempt | Reason |
|---|---|---|---|
| M2 (generator, HV) | W=2 L=8 | W=4 L=16 | Same W/L, so the branch current and the upper-root margin stay; less bow at 70 C |
| MP6 (load mirror) | 2 copies of W=16 L=8 | 8 copies | Load current 8 I puts M8 near 75 nA per square at 27 C |
| M8 (load, HV) | W=20 L=10 | W=12 L=20 | Density above the bending region; W places the zero tilt at code 32; WL 240 um² |
| M7 unit (load, NV) | one W=0.5 L=20 | two W=0.5 L=20 in series | Halves the unit W/L so the load tilts less PTAT |

B stays at 34 units, and the segments, switches, bit-5 inverter, pull-downs and start-up are unchanged. Each segment's units share one stack midpoint.

## Results

Schematic figures, from the project's benches unless marked as a scratch deck.

| Figure | Corner | First cut | Second attempt |
|---|---|---|---|
| VREF at code 32, 1.5 V, 27 C | tt | 173.8 mV | 224.2 mV |
| Core current, 1.5 V, 27 C | tt | 20.2 nA | 47.1 nA |
| Trimmed box TC, 1.5 V (scratch copy of tc_trim, target 224.19 mV, code 32) | tt | 410 to 470 ppm/C | 177 ppm/C |
| Largest trim step | ff_hot | 0.76% | 0.77% (code 0 to 1) |
| Smallest trim step | ff_hot | 0.21% | 0.19% (code 62 to 63) |
| VREF at codes 0, 32, 63 | ff_hot | 150.5, 176.2, 191.0 mV | 200.7, 233.9, 252.0 mV |
| Settling after a 10 us ramp | ss_cold | 1.18 ms | 0.80 ms |
| Start-up on a 10 ms ramp | ff_hot | did not finish | settled at the ramp's end (0 ms) |

At tt and code 32 VREF peaks at 224.4 mV near 20 C and falls to 221.6 mV near 65 C. The DC model gave 166 ppm/C for the same sizes before trim. The residual is an S-shaped curve from the HV slope factor, not tilt.

The 200 ppm/C limit is met at tt and 1.5 V on the schematic with 23 ppm/C of margin. That margin is smaller than the tilt that one millivolt of trim correction adds (about 13 ppm/C), so mismatch samples and the 1.4 V and 1.8 V runs may exceed it. They were not run in this attempt. The stretch goal (80 ppm/C) and the design target of 60 ppm/C are not met.

The settle_started and startup_slow_started rows read 123% (ss_cold) and 135% (ff_hot) because they compare with the declared nominal of the first cut. With the nominal set to 224.19 mV they come to about 93% and 104%.

## Open items

- Declare the nominal as 224.19 mV, then rerun tc_trim at 1.4, 1.5 and 1.8 V, with mismatch samples, together with line, trim_loop and vddd_late.
- The core current of 47 nA is over the 45 nA design budget but within the 100 nA limit. Six mirror copies instead of eight would save about 10 nA and need M8 and the tilt to be sized again.
- Coverage at ss and ff at 27 C comes from the DC model (about 217 and 232 mV against 224 mV, with the trim range of about −33 mV and +18 mV). The cover check on transients was not rerun.
- The cause of the first cut's stalled 10 ms ramp at ff_hot was not found. The new sizes finish the same bench in under 400 s of CPU time.
- A lower curvature needs the HV devices to stay in one slope-factor regime over the whole range. The DC model points to a lower generator current with a larger load ratio, which needs its own settling and current budget.
