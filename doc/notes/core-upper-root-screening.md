# Core: a denser M2 lets the loop latch in its upper root at ff_hot

## What went wrong

The screening candidate gen_l20_c10_long (M2 W=2.5 L=20, M1 and M3 W=31 L=9.2, ten mirror copies of W=13 L=6.5, M8 W=11.25) gave the lowest trimmed TC of the DC screening, 147.0 ppm/C at tt and 1.4 V. In transient at ff_hot its settle bench ended at 0.6015 V, 264.9% of its own nominal (227.11 mV): both the run after a 10 us ramp and the bench-started reference landed in the upper, mirror-limited root of the generator loop. The same sizes started in the low root at ss_cold (1.00 ms) and in the 10 ms ramp at ff_hot (0 ms, 104.96%). Runs of the schematic with `signoff sim signoff/ibaref.toml settle --corner ff_hot` on the worktree h-tcscreen, with the candidate copied into spice/ and the core's layout entry commented out, outside the make targets.

The DC sweeps of the screening follow the low root from 27 C to 70 C and so never show the upper root. The candidate lowered the W/L of M2 from 0.25 to 0.125, which raises M2's current density at 70 C toward moderate inversion, where the two roots of the loop approach each other (design note on the upper root of the generator loop). The start-up kick and the bench's 50 nA forced start then carry the loop past the lower root.

## Fix

- A candidate that lowers the W/L of M2 is not taken further until the margin of its low root is known at ff, above 70 C.
- The screening deck now also starts each candidate at ff, 70 C and 1.8 V from a 10 us ramp and reports whether VREF ends at the low root of its DC sweep (within 2%) or away from it.
