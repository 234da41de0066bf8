* IBAREF core supply current, comparator off
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice

* VDDA feeds the core alone.
.control
set num_threads=1
save vref i(vdda)
tran 2u 6m uic
.endc
.include benches/measure/core_current.ctl
.end
