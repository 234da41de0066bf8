* Supply-dip measurement on stand-in VDDA, VREF and current waveforms
.param order = 0
.param short = 0
.csparam short = {short}
* Three dips from 1.5 V, at 1, 2 and 3 ms, 10 us edges, 100 us holds; the rise starts 110 us after each.
* order 0: dips to 1.0, 0.5 and 0.3 V; order 1: 1.0, 0.3 and 0.5 V.
.param second = {order == 0 ? 0.5 : 0.3}
.param third = {order == 0 ? 0.3 : 0.5}
Vdda vdda 0 pwl(0 1.5 1m 1.5 1.01m 1.0 1.11m 1.0 1.12m 1.5 2m 1.5 2.01m {second} 2.11m {second} 2.12m 1.5
+ 3m 1.5 3.01m {third} 3.11m {third} 3.12m 1.5)
* VREF settles at 0.25 V. Dip 1: falls to 0.2 V and ramps back, reaching 0.2475 V at 1.41 ms (0.3 ms after
* its rise starts). Dip 2: jumps to 0.26 V and falls to 0.2525 V at 2.61 ms (0.5 ms). Dip 3: ends at 0.24 V.
Vvref vref 0 pwl(0 0.25 1m 0.25 1.11m 0.2 1.41m 0.2475 1.5m 0.25 2m 0.25 2.11m 0.26 2.61m 0.2525 2.7m 0.25
+ 3m 0.25 3.11m 0.2 3.5m 0.24 4m 0.24)
* Core current 10 nA; the holds of dips 2 and 3 take it to 0.5 nA, that of dip 1 to 8 nA.
Vcurrent current 0 pwl(0 10n 1.05m 10n 1.06m 8n 1.12m 8n 1.13m 10n 2.05m 10n 2.06m 0.5n 2.12m 0.5n 2.13m 10n
+ 3.05m 10n 3.06m 0.5n 3.12m 0.5n 3.13m 10n 4m 10n)
Rvref vref 0 1g
Rvdda vdda 0 1g
Rcurrent current 0 1g
.control
set num_threads=1
save vref vdda current
let t_stop = 4m - short * 0.5m
tran 1u $&t_stop
let dip_first = 1m
let dip_period = 1m
let dip_count = 3
let dip_edge = 10u
let dip_hold = 100u
let vnominal = 0.2
let core_current = v(current)
.endc
.include benches/measure/dips.ctl
.end
