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

- The model's t_delay is the longest of the 10 us ramp, the brown-out return and the slow ramp's lag, each over 0, 27 and 70 C, so the model is not ready before the core after a brown-out. At ss_cold it is 2.56 ms, set by the brown-out at 0 C.
- The circuit is unchanged. A path that discharges KICK when VDDA collapses would give the restart the strength of a discharged start.
