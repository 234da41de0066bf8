* Supply-rejection measurement on stand-in VDDA and VREF waveforms
* From 1 ms on, VDDA carries supply_ripple at 1 kHz and VREF vref_ripple at 1 kHz with a phase, on top of
* a straight drift, a 2 kHz and a 3 kHz tone. The window covers 4 periods from 2 ms.
.param supply_ripple = 10m
.param vref_ripple = 20u
.param phase = 40
.param drift = 200u
.param level = 0.224
.param stop = 7m
.csparam stop = {stop}
Bvdda vdda 0 V = 1.5 + (time > 1m ? {supply_ripple} * sin(2 * pi * 1k * (time - 1m)) : 0)
Bvref vref 0 V = {level} + {drift} * time / 7m + (time > 1m ? {vref_ripple} * sin(2 * pi * 1k * (time - 1m) + {phase} * pi / 180)
+ + 8u * cos(2 * pi * 2k * time) + 8u * cos(2 * pi * 3k * time) : 0)
Rvdda vdda 0 1g
Rvref vref 0 1g
.control
set num_threads=1
save vref vdda
tran 1u $&stop 0 1u
let vnominal = 0.224
set ripple_applied = 10m
set band = "1khz"
set ripple_freq = 1k
set window_from = 2m
set window_periods = 4
.endc
.include benches/measure/psrr.ctl
.end
