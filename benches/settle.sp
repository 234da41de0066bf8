* IBAREF settling after a 10 us supply ramp
.include spice/ibaref_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0 t_force = 100u
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice
.include benches/force_start.spice

.control
set num_threads=1

* REFERENCE: THE SAME RUN WITH A FORCED START
* The final value comes from a core that is started by the bench, so a core that never starts
* cannot pass by sitting still inside a band around its own end value.
setplot const
let vfinal = 0
let vnominal = 0
save vref vtarget_src
tran 2u 5m uic
meas tran vref_reference avg v(vref) from=4.9m to=5m
let vfinal = vref_reference
let vnominal = v(vtarget_src)[0]
alter iforce pwl = [ 0 0 1 0 ]

* RAMP FROM A DISCHARGED CORE
tran 1u 5m uic
let t_from = 0
let t_zero = 0
.endc
.include benches/measure/settle.ctl
.end
