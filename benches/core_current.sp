* IBAREF core alone, supply current after start-up from a discharged core
.include spice/ibaref_core.spice

* SUPPLY
* VDDA through its source resistance, 10 us ramp from 0 V
Vdda vdda_src 0 dc {vdd} pwl(0 0 10u {vdd})
Rdda vdda_src vdda 100

Xcore vdda 0 trim0 trim1 trim2 trim3 trim4 trim5_n vref ibaref_core

* TRIM BUS AND NEXT STAGE
.include benches/trim_code32.spice
XCnext vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save vref i(vdda)
tran 2u 6m uic
.endc
.include benches/measure/core_current.ctl
.end
