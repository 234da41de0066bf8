# Coupling of VREF in the top level

In the first top level the channel between the blocks and the buffer row carried VREF on the fourth track, between the comparator's strobe (cmp_clk_int) below and TRIM5_N above. VREF ran beside the strobe for 12 um and beside TRIM5_N for about 170 um. The extracted macro showed 21 fF from VREF to trim5_n_core and 1.2 fF to cmp_clk_int, and in trim_loop at tt the strobe kicked VREF by 0.59 mV, where the specification's runs with the comparator's schematic see at most 0.08 mV. VREF is a gate-only node on about 2 pF, so a femtofarad from a 1.8 V edge moves it by about 1 mV before the core pulls it back.

We moved VREF to the lowest track, just above the blocks, and left the track above it empty. Only the m4 columns of the comparator's controls now cross it. The coupling to trim5_n_core fell to 8 fF, the coupling to cmp_clk_int dropped out of the largest terms, and the kick at the strobe fell to 0.42 mV. The trim result did not move (0.13% at code 32).

The coupling that is left between VREF and the nets that move at the strobe is inside the drawn comparator: 17 fF to TAIL and 15 fF to OA. The m4 column of VREF over the core also runs beside that of TRIM4 for about 70 um (10 fF, against under 2.5 fF in the core alone), which the trim code's edges reach half a clock period before the strobe, not the strobe itself.
