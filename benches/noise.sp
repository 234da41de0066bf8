* IBAREF output noise at VREF
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice

* OPERATING POINT GUIDE
* From plain guesses the .op of the self-biased core lands on its zero-current or high-current state.
* .control sets these from the end of a settled transient with alterparam, as the screening deck does.
.param guide_pb = 0 guide_ng = 0 guide_nm = 0 guide_x = 0 guide_vref = 0
.nodeset v(xtop.xcore.pb)={guide_pb} v(xtop.xcore.ng)={guide_ng} v(xtop.xcore.nm)={guide_nm}
+ v(xtop.xcore.x)={guide_x} v(vref)={guide_vref}

.control
set num_threads=1

* SETTLED TRANSIENT
save vref xtop.xcore.pb xtop.xcore.ng xtop.xcore.nm xtop.xcore.x
tran 2u 6m uic
meas tran guide_pb avg v(xtop.xcore.pb) from=5.9m to=6m
meas tran guide_ng avg v(xtop.xcore.ng) from=5.9m to=6m
meas tran guide_nm avg v(xtop.xcore.nm) from=5.9m to=6m
meas tran guide_x avg v(xtop.xcore.x) from=5.9m to=6m
meas tran guide_vref avg v(vref) from=5.9m to=6m
set vref_settled = "$&guide_vref"
alterparam guide_pb = $&guide_pb
alterparam guide_ng = $&guide_ng
alterparam guide_nm = $&guide_nm
alterparam guide_x = $&guide_x
alterparam guide_vref = $&guide_vref
reset
.endc
.include benches/measure/noise.ctl
.end
