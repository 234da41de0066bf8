* IBAREF temperature coefficient after trim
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

* TRIM AT 1.5 V AND 27 C
op
let vdd_run = v(vdd_corner)
let target = v(vtarget_src)
option temp=27
alter vdda dc = 1.5
dc vcode 0 63 1
let vref_code = v(vref)
.endc
.include benches/measure/sar.ctl
.control
alter vcode dc = $&code

* TEMPERATURE SWEEP AT THE CORNER SUPPLY
alter vdda dc = $&vdd_run
dc temp 0 70 5
let vref_temp = v(vref)
let span = 70
.endc
.include benches/measure/box_tc.ctl
.end
