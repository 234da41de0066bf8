# Model: the level over temperature

The model's level at code 32 is fitted per corner from transients of the extracted core alone, at the corner's process and supply. model_agreement compares the model with the core on all 64 codes, but only at the corner's own temperature.

## What went wrong

The first model took its level from three temperatures (0, 27 and 70 C) as v0 + a1·dT + a2·dT², fitted together with the trim terms. A sweep of the extracted core at code 32, tt, 1.5 V, each temperature held for 10 ms, put that model 1.54 mV above the core at 50 C and 0.62 mV below it at 10 C (parameters from model_check on commit daf1f53). model_agreement could not see it, because each corner's own temperature is one of the three fitted ones.

The core's curve is not a parabola. We swept the extracted core at code 32 from 0 to 70 C in 5 C steps at each corner's process and supply, with the fit's own deck (6 ms from a 10 us ramp), run directly in ngspice outside the make targets on the worktree over commit daf1f53:

- tt, 1.5 V: a peak near 22 C, a minimum near 65 C, and a rise again to 70 C;
- ss, 1.4 V: a single bow with its peak near 25 C;
- ff, 1.8 V: a peak near 15 C, a minimum near 48 C, and a rise of 2.3 mV from there to 70 C.

We fitted candidate forms to the points at 0 to 70 C in 10 C steps and compared them with the core at the 5 C points in between:

| Level form | tt | ss | ff |
|---|---|---|---|
| quadratic in dT | 0.72 mV | 0.62 mV | 0.78 mV |
| quadratic and T·ln(T/300.15) | 0.043 mV | 0.097 mV | 0.011 mV |
| cubic in dT | 0.026 mV | 0.083 mV | 0.030 mV |
| quartic in dT | 0.031 mV | 0.039 mV | 0.016 mV |

A second fault showed once the quartic was in place. With the level and the trim terms in one least-squares fit, the misfit of the log trim term at codes 0 and 63 pulled the level at 0, 27 and 70 C, and the model missed the core at code 32 by 0.12 mV at 70 C and 0.082 mV at 65 C (model_check at tt on the worktree before the fit was split, not committed).

## Fix

- The fit adds code-32 transients at 10 to 60 C in 10 C steps at the corner's supply to the runs at 0, 27 and 70 C.
- The level is a quartic in dT. Its five terms and s come from the code-32 points alone, where the trim term is zero. n0, n1 and b come from the steps of codes 0 and 63 from code 32 in the same runs.
- model_check runs the core at 5 to 65 C in 10 C steps, which the fit does not use, and prints the largest difference at code 32 as model_temp_error_mv. The project row model_temp_error holds it to 1 mV at every corner.

In `signoff sim signoff/ibaref.toml model_check` at each corner on commit 09518d9 (extracted core, model in Icarus), the temperature error is 0.031 mV at tt, 0.039 mV at ss_cold and 0.017 mV at ff_hot. The largest difference on the 64 codes moved from 0.17, 0.09 and 0.34 mV (the same bench on commit daf1f53) to 0.23, 0.13 and 0.23 mV, because the trim terms no longer hide their misfit in the level.

The 13 extra transients of 6 ms raise the bench's CPU time (user and system) from 59 to 64 s per corner (one run of each corner on commit daf1f53) to 65 to 77 s (two runs of each corner). The 64-code count (about 30 s) stays the longest single run, so with three parallel runs the bench's wall time is still set by the count. With two parallel runs on a shared machine the bench took 35 to 42 s after the change and 44 to 62 s before it, a spread set by the machine's load.
