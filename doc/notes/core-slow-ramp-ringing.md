# Core: VREF rings after a slow ramp at ss, 0 C with the discharge device

## What went wrong

The first CI run with the discharge device MD (commit a2578ec, clean clone) stopped the model fit at ss_cold: VREF at the top of the 10 ms ramp at 0 C still moved by 57.4 uV over the last millisecond of the 4 ms hold, where the fit accepts 30 uV. Every start-up row stayed met.

A copy of that fit run with the hold stretched to 20 ms (extracted core, ss, 0 C, 1.4 V, code 32, run directly in ngspice outside the make targets) shows the cause:

| Time | VDDA | VREF | Change over the millisecond before |
|---|---|---|---|
| 8 ms | 1.12 V | 225.05 mV | |
| 10 ms (top of the ramp) | 1.40 V | 213.52 mV | -839 uV |
| 12 ms | 1.40 V | 212.30 mV | -236 uV |
| 14 ms | 1.40 V | 212.18 mV | -33 uV |
| 16 ms | 1.40 V | 212.22 mV | +7 uV |
| 18 ms | 1.40 V | 212.22 mV | +0.9 uV |

During a slow ramp CA passes C·dV/dt (about 0.13 nA at 140 V/s) into MA, and MD mirrors about eight times that, so KICK is held low through the ramp and MK keeps injecting into NG. VREF overshoots by about 6% on the way up, then settles from above with one small undershoot, which at ss, 0 C lasts about 5 ms after the ramp ends. The final value is reached within 1% before the ramp ends, so startup_slow_ramp_final and the start-up margin rows do not see it.

## Fix

- The fit holds the top of its slow ramps for 8 ms instead of 4 ms, and keeps its 30 uV limit, so it reads VREF after the ringing has died out (0.9 uV over the last millisecond at ss, 0 C).
- The circuit is unchanged. A smaller mirror ratio from MA to MD would shorten the kick during slow ramps, but it would also cut the discharge after a dip that the brownout rows need.

## Ramps between 10 us and 10 ms

The same CI run's model check found the model ready 0.06 ms before the core after its 1 ms ramp at ss, 0 C. On a fresh start VREF overshoots and settles from above, and the overshoot lasts longest on ramps of a few milliseconds, which the fit did not run. Ramps from 0 to 1.4 V on copies of the fit's deck (extracted core, ss, 0 C, code 32, run directly in ngspice outside the make targets) gave these times from VDDA rising through the start level (1.085 V) to VREF staying within 1%:

| Ramp | 10 us (fit) | 0.1 ms | 0.3 ms | 1 ms | 2 ms | 3 ms | 5 ms | 6 ms | 7 ms | 8 ms | 9 ms |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Delay | 1.51 ms | 1.50 ms | 1.52 ms | 1.58 ms | 1.65 ms | 1.78 ms | 2.10 ms | 2.20 ms | 2.23 ms | 2.11 ms | 1.48 ms |
| Peak VREF | | 281 mV | 269 mV | 255 mV | 254 mV | 250 mV | 245 mV | 243 mV | 241 mV | 240 mV | 239 mV |

The fit now also runs ramps of 0.3, 3, 5 and 7 ms at 0, 27 and 70 C and takes the longest delay of all its runs. The 1 ms ramp stays the model check's own case. With them the check gives t_delay 2.33 ms at ss_cold, 1.89 ms at tt and 1.31 ms at ff_hot, and the model is never ready early (`signoff sim signoff/ibaref.toml model_check --corner ss_cold,tt,ff_hot`, extracted core, on the sources of this fix).
