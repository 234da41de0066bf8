* Enable steps on stand-in waveforms: CMP_EN high from 2 to 13 ms, a code step of 0.5 mV on the fall
.param rise_spike = 40m
.param fall_spike = -50m
.param stop = 16m
.csparam stop = {stop}
Vddd vddd 0 dc 1.8
Vcmp_en cmp_en 0 pwl(0 0 2m 0 2.00001m 1.8 13m 1.8 13.00001m 0)
* VREF at 0.25 V; a spike on each edge that decays within 0.5 ms, and the final code 0.5 mV higher
Vvref vref 0 pwl(0 0.25 2m 0.25 2.00002m {0.25 + rise_spike} 2.5m 0.25 13m 0.25
+ 13.00002m {0.2505 + fall_spike} 13.5m 0.2505 16m 0.2505)
Rvref vref 0 1g
.control
set num_threads=1
save vref cmp_en vddd
tran 1u $&stop
.endc
.include benches/measure/enable_steps.ctl
.end
