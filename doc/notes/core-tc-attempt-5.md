# Core: temperature coefficient, fifth attempt (denser M2 with the new start-up)

The DC screening found its lowest curvature in a denser M2: gen_l20_c10_long (M2 W=2.5 L=20, M1 and M3 W=31 L=9.2, ten mirror copies of W=13 L=6.5, M8 W=11.25) gives 147.0 ppm/C trimmed at tt and 1.4 V on the nominal die, 270 at ss and 174 at ff, with VREF(32) at 227.11 mV and 45.5 nA. Its one fault was the upper root at ff_hot (design note on a denser M2 and the upper root at ff_hot). This attempt asked whether the new start-up, which discharges KICK after each rise of VDDA and kicks NG through MK at L=16, removes that fault.

## What was run

The candidate's generator and load with the new start-up (MD, CA, MA, MB, MK L=16, MKX L=8), schematic, a 10 us ramp at ff, 70 C, 1.8 V, code 32. Scratch transients run directly in ngspice outside the make targets, on commit b126b93.

| Start-up | VREF at the end of the ramp run | DC low root |
|---|---|---|
| MK L=16, MKX L=8 | 601 mV (upper root) | 238 mV |
| MK L=20, MKX L=8 | upper root | 238 mV |
| MKX only | low root, slow start | 238 mV |
| neither kick | no start within 3 ms | 238 mV |

## Result

The latch does not come from the kick's strength. Once the loop is kicked at all at ff, 70 C, it passes the low root of a generator whose M2 runs near moderate inversion, so the denser M2 is out. Keeping it would need a low root with margin at ff above 70 C, which no candidate of the screening has.
