# Bench: ripple fit read low through ngspice's meas windows

The psrr bench puts a 10 mV sine on the VDDA source and reads the ripple of VDDA and VREF at the ripple frequency by fitting offset, slope, sine and cosine over whole periods (`benches/measure/psrr.ctl`). The fit projects each node onto a basis that is made orthogonal under one averaging, so any error in that averaging lets the DC level of the node leak into the sine.

## What went wrong

The first cut took every average with `meas tran ... avg` over the window. On its test case (10 mV on a 1.5 V VDDA, 20 uV on a 0.224 V VREF, 1 kHz, four periods) it printed 9.918 mV and 13.16 uV, so 57.54 dB instead of 53.98 dB, with no error.

- `meas` closes the window at the first sample after `to`, not at `to` itself (it reported `to = 6.00028e-03` for `to=6m`), and the average of sin² over four whole periods came out 0.500125.
- The averages are therefore not one fixed weighting of the samples. The basis is no longer orthogonal to a constant under them, and 1.5 V on VDDA and 0.224 V on VREF leak into the sine. The leak is a few microvolts, which is the whole of VREF's ripple.

Two smaller traps showed up in the same case:

- `set band = 1khz` stores the number 1000, so the figures came out as `psrr_1000_db`. The bench now quotes the label (`set band = "1khz"`).
- A sine at a harmonic of the ripple leaks into the fit through the slope term by about 2% of its own amplitude (8 uV tones at 2 and 3 kHz moved a 20 uV reading by 0.12 uV). The harmonics of a 10 mV ripple are far smaller, so the fit keeps its slope term, which removes the settling drift of VREF.

## Fix

- The fit takes the samples of the window by index and weights each by half the gap between its neighbours. Every average is a weighted mean of the same samples, so the fit is an exact least-squares fit on them, and a constant has no part in the sine.
- On the test case the fit now reads 53.98 dB within 0.001 dB for any phase and for a drift of 2 mV across the run. The test case carries its extra tones as cosines, which are orthogonal to the slope over whole periods, so the known answer stays exact.
- The bench checks itself against the circuit: a 20 mV ripple gives the same rejection as 10 mV within 0.02 dB at tt and within 0.2 dB at ss_cold, and `reltol=1e-5` gives the 1e-6 figures within 0.002 dB at tt (one-off runs with `--at ripple=20m` and with a copy of the deck, made while the bench was written with the fit of commit 432c176, extracted core).
