* IBAREF line sensitivity after trim
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.param t_count = 3m dwell = 0.25m
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_count.spice
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1

* TRIM AT 1.5 V AND 27 C
* The counting bus visits every code, and the search picks from those VREF values with the FSM's rule.
option temp=27
save vref vddd vtarget_src t_count_node dwell_node
alter @vdda[pwl] = [ 0 0 10u 1.5 ]
tran 2u 19.1m uic
let target = v(vtarget_src)[0]
let vddd_level = v(vddd)[length(time) - 1]
.endc
.include benches/measure/count.ctl
.include benches/measure/sar.ctl
.include benches/hold_code.ctl
.control

* SLOW SUPPLY RAMP AT 27 C
* 1.4 V until 3 ms, then 0.1 V/ms to 1.8 V, far slower than VREF can follow.
alter @vdda[pwl] = [ 0 0 10u 1.4 3m 1.4 7m 1.8 8m 1.8 ]
save vref
tran 2u 8m uic
meas tran vref_low avg v(vref) from=2.8m to=3m
meas tran vref_mid avg v(vref) from=3.98m to=4.02m
meas tran vref_high avg v(vref) from=7.8m to=8m
compose supply values 1.4 1.5 1.8
compose vref_supply values 0 0 0
let vref_supply[0] = vref_low
let vref_supply[1] = vref_mid
let vref_supply[2] = vref_high
.endc
.include benches/measure/line.ctl
.end
