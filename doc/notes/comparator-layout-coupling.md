# Comparator layout: offset from wire coupling

## Design

The comparator is drawn as rows of generator devices with m2 routing channels between them and m3 trunks left of the rows, in the manner of the core. A net that reaches more than one channel gets a trunk.

## What went wrong

The first drawing put the tracks of each channel and the trunks in alphabetical order. It passed DRC and LVS, and its offset sigma over 30 samples was 0.304 mV, but every sample was shifted: the mean offset was about -1.1 mV, and without mismatch the extracted comparator gave -1.095 mV at tt against 0.005 mV on the schematic. The kick on INP at the strobe was 1.56 mV instead of 0.036 mV.

The transient showed TAIL stepping by about 3 mV at the decision while it stays flat on the schematic. INP follows TAIL through the input pair's gate capacitance, which is large in weak inversion, and INN does not because it sits on 10 pF. The extracted netlist had these couplings:

| Nets | Coupling | Where |
|---|---|---|
| TAIL and SBN | 5.3 fF | adjacent tracks below the StrongARM row |
| TAIL and XA | 2.0 fF | adjacent trunks |
| TAIL and OB | 16.9 fF (4.9 fF to OA) | adjacent tracks along the pair rows |
| SA and QB | 12.4 fF (0.4 fF from SB) | adjacent tracks in the logic channels |

The last one loads SA and SB unevenly, which is an offset of the StrongARM itself. Ordering TAIL away from the switching nets alone brought the nominal offset to -0.385 mV, and shielding the input side from OA and OB brought it to 0.355 mV, which was then the StrongARM's share.

## Fix

- Nets are in four groups: the input side (INP, INN, TAIL, PB, NB), the preamplifier outputs with their stack nodes, the StrongARM nodes, and the logic. In every channel half the groups are placed in that order from the row outwards, with a supply track between groups (VDDD or VSS where the half has one, otherwise a VSS shield tied to the p-tap ring).
- The trunks follow the same order with a VSS shield trunk between groups.
- Inside a group the A and B nets are mirror images (XA SA SB XB, and OA OB with their stack nodes on either side), so SA and SB see the same neighbours.

Without mismatch the extracted comparator now gives -0.005, -0.025 and 0.045 mV at tt, ss_cold and ff_hot, and the kick on INP is 0.17, 0.12 and 0.22 mV. The remaining kick comes from the pair's own gate-to-drain and gate-to-source wiring inside the rows (14.5 fF from INP to OA, 16.8 fF from INP to TAIL), which is symmetric. The kick stays within the 0.5 mV budget of the design note on kickback, and the offsets above already include its effect on the decision. The cell grew from 126.2 um by 137.9 um to 128.3 um by 140.9 um.
