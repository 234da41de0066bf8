# Core: slow start of the extracted core at ss, 0 C

## What went wrong

With every row simulating the extracted core (capacitance only, commit 9495376, whole sign-off run), three rows that the schematic met were missed at ss_cold:

| Row | Schematic | Extracted |
|---|---|---|
| settle_fast_ramp | 0.80 ms | 3.13 ms |
| startup_slow_ramp_final | 0.00% | 8.55% (no settling time) |
| vddd_off_code32 | 0.03% | 1.46% |

The forced-start reference still ended at 212 mV, and the runs from a discharged core approached it from below.

## Cause

The kick node was held low by MC, an NMOS capacitor of W=4 L=4 with its gate on KICK. Below its threshold that device is in depletion and holds little charge, so during the 10 us ramp KICK rose with VDDA (through the gates of MK and MKX and the drain of MS) until MC turned on, near its threshold. On the schematic KICK settled at 0.39 V; on the extracted netlist, whose four-finger MS has more drain junction on the n-well, it started at 0.46 V and drifted to 0.53 V. MK and MKX then ran in weak inversion, the kick into NG fell by several times, NM stayed 38 mV lower (0.30 V against 0.34 V), and M1 discharged PB about three times more slowly, so the loop took 2.5 ms to take over from the kick.

We told the two suspects apart with waveform runs of the settle deck at ss_cold, written by `signoff sim` for the extracted core and then run directly in ngspice, outside the make targets, with more nodes saved (work tree over commit 3a21124):

- extracted netlist as drawn: KICK 0.46 to 0.53 V while the kick is on, VREF inside 1% after 3.13 ms;
- the same with an ideal 600 fF capacitor added from KICK to VSS, a diagnostic only: KICK 0.10 V, VREF inside 1% after about 1.2 ms.

The extracted wiring on X and PB (766 fF and 268 fF) did not need to change for the start to recover, so the kick level, not the wiring or the finger widths, was the cause.

## Fix

- MC is four fingers of W=4 L=12 (192 um²), in the last device row of the layout; the cell's outline did not change. KICK now stays at 0.13 to 0.16 V during the ramp on the extracted core.
- With KICK that low, MK and MKX at W=0.42 L=4 run in strong inversion and latched the extracted core in its high-current state at ff_hot (VREF 586 mV, 261% of nominal, in the reference run too). They are now L=8. Runs of the settle deck on the extracted core at ff_hot with the kick devices at L=4, 8 and 16: only L=4 latched. At ss_cold L=8 settles in 1.53 ms and L=16 in 1.78 ms.
- The remaining time at ss_cold is the loop relaxing after the kick has pushed it past its operating point (VREF about 16% high while the kick is on, then a time constant of about 0.5 ms). Turning the kick off sooner did not shorten it: runs with a 300 fF or 400 fF linear capacitor in place of MC, with a second MS unit, or with MKX removed or at L=16 all entered the 1% band between 1.47 and 1.56 ms.

Results on the extracted core, `signoff sim` of each bench at every corner (work tree over commit 3a21124, before the commit that carries the fix):

| Row | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_fast_ramp | 0.19 ms | 1.54 ms | 0.044 ms |
| settle_started | 99.9% | 94.7% | 104.1% |
| startup_slow_ramp_final | 0% | 0.019% | 0% |
| vddd_off_code32 | 0.00004% | 0.067% | 0% |
| vddd_late_settle | 0.021 ms | 0.21 ms | 0.012 ms |

On the 10 mismatch samples of the settle bench the extracted core settles in 1.45 to 1.63 ms at ss_cold and ends at 103.7% to 104.8% of nominal at ff_hot, with no sample in the high-current state. The whole sign-off run inside `.ci/run` on commit 67df4ac, which carries the fix, gave the same worst-case figures for these rows; its other figures are in the README.
