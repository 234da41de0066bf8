# Benches: DC analysis of the self-biased core

## What went wrong

The first trim_steps deck swept the code with `.dc` from an `.op`. At tt it reported VREF of -3 mV at code 0 and 546 mV at code 32, and the sweep took five minutes. The core has three DC solutions: the zero-current state, the working state and a high-current state where the PMOS mirror limits (see the core's note on the upper root). `.op` lands on whichever Newton reaches, and `.nodeset` values taken from a settled transient still led it to the zero-current state.

## Fix

Every bench now takes its figures from transients that start from a discharged core, so the start-up circuit brings the loop to its working state as it does on silicon.

- trim_steps and line drive the trim bus as a binary counter of pulse sources, one code every dwell, and read VREF at the end of each dwell (`benches/measure/count.ctl`).
- tc_trim trims with the FSM and the comparator, holds the code from the bench and runs one transient at each temperature, rerun longer until VREF has settled (design note on the trimmed TC read before VREF had settled).
- line ramps VDDA from 1.4 to 1.8 V at 0.1 V/ms, far slower than VREF follows.
- settle, startup_slow and vddd_late take their final value from a reference run in the same deck whose start is forced by a 50 nA pulse into the generator's gate node, so it does not depend on the start-up circuit that the run measures.
