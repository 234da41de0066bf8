* Enable steps on stand-in waveforms: CMP_EN high from 5 to 17 ms, VREF on a straight drift
* A spike on each edge decays within 0.5 ms. A strobe kick at 10.5 ms lies after the rise's window,
* and the final code steps VREF up by 0.5 mV at 16 ms, before the fall's fitted 0.4 ms.
.param rise_spike = 0.8m
.param fall_spike = -0.3m
.param drift = 0
.param stop = 20m
.csparam stop = {stop}
Vddd vddd 0 dc 1.8
Vcmp_en cmp_en 0 pwl(0 0 5m 0 5.00001m 1.8 17m 1.8 17.00001m 0)
Vvref vref 0 pwl(0 0.25 5m {0.25 + 5m * drift} 5.00002m {0.25 + 5m * drift + rise_spike}
+ 5.5m {0.25 + 5.5m * drift} 10.5m {0.25 + 10.5m * drift} 10.50002m {0.252 + 10.5m * drift}
+ 10.6m {0.25 + 10.6m * drift} 16m {0.25 + 16m * drift} 16.00002m {0.2505 + 16m * drift}
+ 17m {0.2505 + 17m * drift} 17.00002m {0.2505 + 17m * drift + fall_spike}
+ 17.5m {0.2505 + 17.5m * drift} 20m {0.2505 + 20m * drift})
Rvref vref 0 1g
.control
set num_threads=1
save vref cmp_en vddd
tran 1u $&stop
.endc
.include benches/measure/enable_steps.ctl
.end
