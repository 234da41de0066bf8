# Comparator offset from the set-reset latch load

In the first cut the StrongARM outputs drove the set-reset latch directly, SA into a NOR2 and SB into a NOR3. With mismatch off, the offset search gave 0.005 mV at tt and ss_cold but −0.315 mV at ff_hot. The DC difference of the preamplifier outputs was zero, so the error came from the decision itself.

The two gates do not load SA and SB alike, and the load depends on the latch state. We attribute the error to the gate that switches, whose falling output couples back into its input through the Miller capacitance and slows that side of the StrongARM. At ff_hot the decision takes about 3 ns, and the error is about 9 mV at the preamplifier outputs (gain 29).

We put two equal inverters between the StrongARM and the latch, which is now a NAND pair fed by SAN and SBN. The offset with mismatch off is within ±0.005 mV (the search resolution) at all three corners.
