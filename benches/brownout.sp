* IBAREF return after VDDA dips
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice

* DIPS
* After 5 ms from a discharged core, VDDA falls in 10 us to 1.2, 1.0, 0.8, 0.7, 0.6, 0.5 and 0 V in
* turn, holds each for 100 us and rises back in 10 us, one dip every 3.5 ms, and a last dip to 0 V holds
* only 20 us. VDDD stays up. The dips run from shallow to deep, so the first that collapses the loop is
* the shallowest of the ladder. The shallow dips rise back onto a loop that is still running.
.csparam vdd_run = {vdd}
.control
set num_threads=1
setplot const
let dip_first = 5m
let dip_period = 3.5m
let dip_count = 8
let dip_edge = 10u
compose dip_hold values 100u 100u 100u 100u 100u 100u 100u 20u
let vnominal = 0
alter @vdda[pwl] = [ 0 0 10u $&vdd_run 5m $&vdd_run 5.01m 1.2 5.11m 1.2 5.12m $&vdd_run 8.5m $&vdd_run 8.51m 1.0 8.61m 1.0 8.62m $&vdd_run 12m $&vdd_run 12.01m 0.8 12.11m 0.8 12.12m $&vdd_run 15.5m $&vdd_run 15.51m 0.7 15.61m 0.7 15.62m $&vdd_run 19m $&vdd_run 19.01m 0.6 19.11m 0.6 19.12m $&vdd_run 22.5m $&vdd_run 22.51m 0.5 22.61m 0.5 22.62m $&vdd_run 26m $&vdd_run 26.01m 0 26.11m 0 26.12m $&vdd_run 29.5m $&vdd_run 29.51m 0 29.53m 0 29.54m $&vdd_run ]
save vref vdda vtarget_src i(vdda)
* A 5 us largest step gave every return within 4 us of a 2 us step at ss_cold, in half the time.
tran 5u 33m uic
let vnominal = v(vtarget_src)[0]
let core_current = -i(vdda)
.endc
.include benches/measure/dips.ctl
.end
