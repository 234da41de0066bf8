* IBAREF settling after a 10 us supply ramp
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0 t_force = 100u
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice
.include benches/force_start.spice

.control
set num_threads=1

* REFERENCE: THE SAME RUN WITH A FORCED START
set reference_stop = 5m
set reference_from = 4.9m
.endc
.include benches/reference_run.ctl
.control

* RAMP FROM A DISCHARGED CORE
tran 1u 5m uic
let t_from = 0
let t_zero = 0
.endc
.include benches/measure/settle.ctl
.end
