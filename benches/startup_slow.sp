* IBAREF start-up on a 10 ms supply ramp
.include spice/ibaref_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/nominal.spice
.param vdd_ramp = 10m vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice

.control
set num_threads=1

* STARTED OPERATING POINT
op
let vfinal = v(vref)

* SLOW RAMP, TIMED FROM ITS END
save vref
tran 5u 14m uic
let t_from = 0
let t_zero = 10m
.endc
.include benches/measure/settle.ctl
.end
