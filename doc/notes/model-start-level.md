# Model: start and release levels from the slow ramp

The model's ready output rises t_delay after VDDA rises through v_start and falls as soon as VDDA drops below v_release. The fit takes both levels from a 10 ms ramp of VDDA to the corner's supply, an 8 ms hold and a 10 ms fall to 0 V, run on the extracted core at 0, 27 and 70 C with code 32. Ready means VREF within 1% of its value at the end of the hold.

## What went wrong

The first rule took the start level where VREF last entered the 1% band on the ramp, and the release level where it first left the band on the fall. Two corners broke it:

- At ss_cold, 0 C, VREF first reaches the band at 1.096 V, overshoots to 232.5 mV (110% of its final 212.2 mV) while the kick is on, and is back in the band only at 1.375 V. That start level sits 25 mV under the corner's 1.4 V supply, so a model that waits for it comes close to case R7 of the design review.
- At ff_hot, 70 C, VREF leaves the band on the fall at 1.188 V, above the level where it is back in the band on the ramp (1.182 V). VREF falls by line regulation here, not because the core stops, so the two levels have no hysteresis and the release level came out above the start level.

A third case showed up in the brown-outs. On a 10 us fall from the corner's supply, VREF leaves the band 1.1 to 2.4 us into the edge, with VDDA still at 1.18 to 1.65 V, above the release level at every corner. The edge couples into VREF through the core's capacitances before the core has lost its operating point. A level on VDDA cannot follow that.

## Fix

- v_start is the highest level, over the three temperatures, at which VREF first reaches the band on the ramp (1.098 V at tt, 1.096 V at ss_cold, 1.105 V at ff_hot before the next rule).
- v_release is the highest level at which VREF first leaves the band on the fall, and v_start is raised to v_release where it is lower (ff_hot: both 1.188 V).
- The time from VDDA rising through v_start to VREF's last entry into the band on the slow ramp counts towards t_delay, next to the 10 us ramp and the brown-out (design note on the brown-out restart). At ss_cold, 0 C it is 1.99 ms.
- The row model_ready_not_early compares the model's ready with the core's VREF at code 32 on every run of the fit and on a 1 ms ramp with a 300 us dip to 0.7 V that the fit does not use. It leaves out the 10 us supply falls for the reason above.

The figures are from `signoff sim signoff/ibaref.toml model_check --corner CORNER` at tt, ss_cold and ff_hot on commit 92721a1 (24 December 2026), extracted core, read back from the waveforms that the bench writes in its run folder.
