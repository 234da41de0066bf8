# Core: NV load units narrower than 0.5 um fail the ss model check

## What went wrong

A screening candidate with M7 units of W=0.42 L=20 (the kit's smallest nfet_01v8 width) stopped at ss before its first time step. BSIM4 rejects the bin that the kit picks for that size at ss (`Fatal: Pclm = -0.00432268 is not positive`, bin nshort_model.41), so ngspice ends the run. The same size runs at tt and ff.

## Fix

- The units stay at W=0.5 L=20. A smaller unit W/L is made by stacking more units in series, as the second TC attempt did.
- The screening deck runs every corner for every candidate and reports a candidate whose run stops as failed, so a size outside a valid bin cannot pass at one corner alone.
