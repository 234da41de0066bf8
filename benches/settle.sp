* IBAREF settling after a 10 us supply ramp
.include spice/ibaref_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice

.control
set num_threads=1

* STARTED OPERATING POINT
* The final value comes from a separate solution of the running core, so a core that never
* starts cannot pass by sitting still inside a band around its own end value.
op
let vfinal = v(vref)

* RAMP FROM A DISCHARGED CORE
save vref
tran 1u 5m uic
let t_from = 0
let t_zero = 0
.endc
.include benches/measure/settle.ctl
.end
