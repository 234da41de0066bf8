# Model: slow settling after a code change at ss, 0 C

The model_check bench reads VREF at all 64 codes from one transient of the extracted core alone, with the trim bus counting through 1 kOhm, and the fit reads codes 32, 0 and 63 from transients that switch the code in turn. Both read VREF at the end of each code's window.

## What went wrong

The first count used a 0.5 ms dwell, as trim_steps does (a counting deck of the core alone, extracted, at ss, 0 C, run directly in ngspice outside the make targets). A log curve through codes 0, 32 and 63 missed that count by up to 0.23 mV, in a pattern that followed the count's carries (codes 8, 16 and 48). Drawn the same way through a count with a 4 ms dwell, the curve met every code within 0.022 mV.

At ss, 0 C, VREF settles slowly after a code change. In the bench's own runs (commit 92721a1, 24 December 2026, extracted core, VREF against its value at the end of the window):

| Change | 0.5 ms after | 1 ms | 2 ms | 3 ms |
|---|---|---|---|---|
| 32 to 0 | 382 uV | 172 uV | 36 uV | 7.6 uV |
| 0 to 63 | 603 uV | 276 uV | 58 uV | 12 uV |
| one count step, worst | 140 uV (code 48) | | | |

The slow settling belongs to 0 C. There the change from 0 to 63 is still 353 uV away after 0.5 ms at tt and 127 uV at ff, while at 27 and 70 C every change is within 21 uV after 0.5 ms at all three processes.

## Cause

A segment that turns off leaves its source node (SEG) and its stack midpoint (MID) floating. They charge up through the segment's own units, which still take current from X until their source has risen, and at ss, 0 C that current is a few nA for the whole load. In a deck of the core alone that stepped from code 15 to 16 at ss, 0 C with SEG3 saved, run directly in ngspice outside the make targets, SEG3 rose from 0.20 V to 0.33 V over about 4 ms, and VREF approached its settled value at the same pace.

With ngspice's default tolerances (reltol 1e-3) the same run did not settle. VREF was still creeping by about 4 uV/ms 10 ms after the step, 0.13 mV away from the value that tighter tolerances give.

## Fix

- Every deck of the fit runs with reltol=1e-5 and vntol=1e-8.
- The count holds each code for 3 ms and the fit's runs hold each code for 6 ms. A window whose VREF still moves by more than 30 uV over its last millisecond fails the bench.
- The largest time step is 50 us in the count and 10 us elsewhere, and the code edges set their own steps, so a corner's bench takes 23 to 30 s on three cores.

trim_steps still counts with a 0.5 ms dwell. Read 0.5 ms after each change of the bench's count at ss_cold, the smallest step is 0.077% (code 47), against 0.133% (code 62) at the end of the 3 ms dwell. Its row, a positive smallest step, holds either way, but its figure at ss_cold is low.
