* IBAREF trim steps over all 64 codes
.include spice/ibaref_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 gmin=1e-15

.control
set num_threads=1
dc vcode 0 63 1
let vref_code = v(vref)
.endc
.include benches/measure/steps.ctl
.end
