* IBAREF core supply current, comparator off
.include spice/ibaref_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice

.control
set num_threads=1
save vref i(vdda)
tran 2u 6m uic

* Late in the run the core has settled; VDDA feeds the core alone.
meas tran idda avg i(vdda) from=5m to=6m
meas tran vref_end avg v(vref) from=5m to=6m
let core_current = -1e9 * idda
let vref_mv = 1000 * vref_end
echo "core_current_na = $&core_current"
echo "vref_mv = $&vref_mv"
.endc
.end
