* IBAREF trim steps over all 64 codes
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.param t_count = 3m dwell = 3m
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_count.spice
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1
save vref t_count_node dwell_node
tran 10u 195.1m 0 50u uic
.endc
.include benches/measure/count.ctl
.include benches/measure/steps.ctl
.end
