* IBAREF start-up on a 10 ms supply ramp
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10m vddd_delay = 0 t_force = 10.2m
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice
.include benches/force_start.spice

.control
set num_threads=1

* REFERENCE: THE SAME RUN WITH A FORCED START
set reference_stop = 14m
set reference_from = 13.9m
.endc
.include benches/reference_run.ctl
.control

* SLOW RAMP, TIMED FROM ITS END
tran 5u 14m uic
let t_from = 0
let t_zero = 10m
.endc
.include benches/measure/settle.ctl
.end
