# Bench: core current read as zero from a short run

## What went wrong

The core-current measurement averages i(vdda) and VREF from 5 ms to 6 ms. A stand-in run of the measurement that stopped at 4 ms (its test case, a known 45 nA load) printed `core_current_na = -0` and `vref_mv = 0` with no error, because ngspice's `meas ... avg` over a window past the end of the run returns 0.

## Fix

The measurement, shared by supply_current and the core's own core_current bench, stops with an error when the run ends before 6 ms, so no figure is printed. Its tests hold a known answer at two load currents, the sign of the current, and the short run failing.
