# Core: slow restart after a brown-out at ss, 0 C

The model's fit drops VDDA from the corner's supply to 0.5 V for 100 us, with 10 us edges, after the core has settled at code 32, and times VREF's return into 1% of its value from VDDA rising through the start level.

## What went wrong

The core comes back more slowly from the dip than from a discharged start. Times into the 1% band on the extracted core (`signoff sim signoff/ibaref.toml model_check --corner CORNER`, commit 92721a1, 24 December 2026):

| Corner, temperature | 10 us ramp from 0 V | Return, from the end of the rise |
|---|---|---|
| ss_cold, 0 C | 1.53 ms | 2.55 ms |
| ss_cold, 27 C | 0.34 ms | 0.64 ms |
| tt, 0 C | 0.83 ms | 0.99 ms |
| tt, 27 C | 0.19 ms | 0.29 ms |
| ff_hot, 0 C | 0.36 ms | 0.42 ms |

At ss, 0 C the return takes longer than the 2 ms that the specification allows after a 10 us ramp. The settle bench, which holds that row, starts only from 0 V.

A model whose delay came from the ramp alone would be ready about 1 ms before the transistors after the dip at ss_cold.

## Cause

The kick devices MK and MKX are PMOS with their gates on KICK, which MC holds low. On the ramp from 0 V KICK starts at 0 V and stays at 0.15 to 0.18 V while the kick is needed. From 1.4 V before the dip, KICK falls to 0.79 V during the 10 us edge and only to 0.64 V by the end of the dip, and it is at 0.68 V once VDDA is back at 1.4 V (a copy of the fit's deck at ss_cold, 0 C with KICK saved, run directly in ngspice outside the make targets). The kick devices then see about 0.7 V of gate drive instead of 1.2 V, and VREF climbs back from 175 mV without the overshoot of a discharged start.

## Fix

- KICK is discharged to VSS by MD (nfet_01v8 W=4 L=0.5), whose gate ARM is coupled to VDDA by CA (pfet_01v8 W=16 L=8, four fingers, about 1.1 pF) and returned to VSS by MA (diode, W=1 L=1) and MB (W=1 L=0.5, gate on VSS). Each rise of VDDA lifts ARM for a fraction of a millisecond, so KICK starts every rise near VSS and the kick is as strong as on a discharged start. In steady state ARM decays towards VSS and MD carries only leakage.
- With KICK at VSS on every rise, MK at L=8 latched the loop in its upper root at ff, 70 C, 1.8 V, so MK is now L=16. MKX keeps L=8.
- The brownout bench dips VDDA to 1.0, 0.8, 0.7, 0.6, 0.5 and 0 V for 100 us with 10 us edges, and project rows hold the return into 1% to 2 ms at every corner. On the extracted core of this fix (`signoff sim signoff/ibaref.toml brownout --corner CORNER`, commit b126b93 with the layout of f0c66fe) the longest return is 1.54 ms at ss_cold, 0.19 ms at tt and 0.04 ms at ff_hot, no dip is left unreturned, and the shallowest dip that collapses the loop is 0.7 V at every corner. The same bench on a copy without MD gives 2.81 ms and one unreturned dip at ss_cold.
- The model's t_delay still takes the brown-out return into its longest delay, now from the faster core.
