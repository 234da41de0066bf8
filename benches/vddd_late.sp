* IBAREF with VDDD rising 3 ms after VDDA
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 3m t_force = 100u
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice
.include benches/force_start.spice

.control
set num_threads=1

* REFERENCE: THE SAME RUN WITH A FORCED START
set reference_stop = 6m
set reference_from = 5.9m
.endc
.include benches/reference_run.ctl
.control

* VDDD OFF, THEN LATE
* The bus stays low throughout, as it is before RST_N, so the core must sit at code 32.
tran 2u 6m uic
meas tran vref_off avg v(vref) from=2.9m to=3m
let off_error = 100 * abs(vref_off - vfinal) / vfinal
echo "vddd_off_error_pct = $&off_error"
let t_from = 3m
let t_zero = 3m
.endc
.include benches/measure/settle.ctl
.end
