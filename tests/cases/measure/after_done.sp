* VREF after DONE on a stand-in waveform: DONE rises at 17 ms, VREF settles after it
* VREF sits 1 mV away from its final 0.25 V at 17 ms and decays with tau, plus a bump at bump_time.
.param tau = 0.1m
.param bump = 0
.param bump_time = 18m
.param stop = 20m
.csparam stop = {stop}
Vddd vddd 0 dc 1.8
Vdone done 0 pwl(0 0 17m 0 17.00001m 1.8)
Bvref vref 0 V = 0.25 + (time > 17m ? 1m * exp(-(time - 17m) / {tau}) : 1m)
+ + {bump} * exp(-((time - {bump_time}) / 20u)^2)
.control
set num_threads=1
save vref done vddd
tran 1u $&stop
.endc
.include benches/measure/after_done.ctl
.end
