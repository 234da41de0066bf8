# Comparator layout: the handover of the pair's gate

## Design

The handover (comparator enable plan) adds MSI and MSK on the new node GP, a ramp of 16 series pfets (MDC, W 0.5, L 20) on eight MOS capacitors (MDN, 10 by 15 um), and the logic that makes PARK, HND, HNDB, GSI, BEN and BENB. The drawing keeps the rows, channels and trunks of the comparator (design note on the comparator layout's coupling) and adds rows:

- MSI and MSK sit in a row of their own above the nwell, drawn with their gate contacts below the diffusion. Their columns reach INP, GP and INN in the top channel and their gates GSI and PARK in the channel below. INP's trunk then runs only from the cell's top edge to the top channel, above every channel that carries logic, so no logic track crosses it. GP takes the trunk and the tracks that INP had on the pair's gates.
- The ramp takes four rows of four fingers between the bias row (P2) and the StrongARM (P3), inside the nwell. The first and third rows are flipped, so PB runs only in the two channels of the stack's gates. The joints between rows are m1 links beside the rows, not trunks.
- The capacitors take two rows of four between the StrongARM's NMOS row (N0) and the loads, outside the matched rows.
- The PMOS logic of the handover follows the latch logic in P3, and the NMOS logic follows MTS in N0, so DLY, PARK, HND and GSI stay in the channels round the StrongARM's rows. GP is in the input group; GSI, PARK, HND, HNDB, BEN, BENB and DLY are in the logic group.

The cell grew from 128.3 um by 140.9 um to 127.7 um by 198.1 um. It is narrower because the p-tap ring now clears the widest row by 2 um; the 8.2 um it kept before was room for jumpers that no net uses.

## What went wrong

The first drawing passed DRC and LVS, but without mismatch the extracted comparator gave -0.155 mV at tt (-0.005 mV before the handover, -0.065 mV on the schematic), and the kick on INP at the strobe was 0.37 mV (0.17 mV before). Two causes showed in the transient and in runs of the extracted netlist with chosen couplings removed:

- The last ramp row had its gates toward the StrongARM's gate channel: 80 um of PB poly across a gap from SBN, SAN, QB and PARK. SBN coupled 0.55 fF into PB, and at each strobe PB moved by 0.8 mV and took about 200 ns to recover, because PB now carries the 1.3 pF of the ramp's gates. TAIL followed PB, and GP followed TAIL.
- The new logic nets came first in the logic group, alphabetically before CLKB, so BEN took the track next to the VDDD shield beside XB. XB then carried 0.72 fF to BEN against 0.07 fF from XA to BEN. Removing only the couplings of the new nets to XB moved the offset by 0.35 mV.

## Fix

- The ramp rows are flipped the other way, so the last one faces the StrongARM's channel with its columns (DLY and a stack joint), and a VSS track runs the row's length on the middle side of those columns.
- Inside each group the nets keep the order they had before the handover: GP takes INP's place, INP's own short trunk follows GP, and the new logic nets come after the logic that was there. The preamplifier and the StrongARM keep the neighbours they were balanced with.

Without mismatch the extracted comparator now gives -0.055 mV at tt and -0.075 mV at ss_cold, and the kick on INP is 0.14 and 0.08 mV. At ff_hot no figure stands, because most trials start from a second operating point (below). The couplings to INP in the extracted netlist are 0.033 fF to GSI and nothing to PARK, EN, ENB, HND, HNDB, BEN, BENB or DLY, against a budget of 0.1 fF in all. GP carries 0.35 fF in all to those nets (BENB 0.14, PARK 0.12, GSI 0.08, BEN 0.01 fF).

## A second operating point in the offset bench

The offset bench starts every trial from the operating point with EN high. In 3 of the 30 samples that signoff ran on the first drawing (16, 23 and 30), some trials started from a second solution of that operating point: DLY at 0.007 V, PARK at 0.65 V, HND at 0.73 V, HNDB at 0.45 V and GSI at 0 V, so GP was not on INP. Those samples gave -2.6, -7.8 and -5.1 mV, and the 30-sample sigma was 1.72 mV (0.363 mV over the other 27). The comparator's schematic met the same state in the same deck, so the cause was in the circuit and the bench, not in the drawing.

Two changes remove it. The bench holds DLY at VDDD for each trial's operating point, which is where a long enable leaves the comparator, and fails a trial whose GP is more than 0.1 mV off INP before the strobe (design note on the comparator's quiet enable). MKG, gated by DLY, now sits in series with MKF, so with DLY near VSS the feedback cannot hold PARK half-way. With both, `signoff run signoff/ibaref_comparator.toml` on commit 5bcba81 gives an offset sigma of 0.341 mV over the 30 extracted samples and ends SIGNOFF PASS.
