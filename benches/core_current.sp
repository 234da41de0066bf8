* IBAREF core alone, supply current after start-up from a discharged core
.include spice/ibaref_core.spice

* SUPPLY
* VDDA through its source resistance, 10 us ramp from 0 V
Vdda vdda_src 0 dc {vdd} pwl(0 0 10u {vdd})
Rdda vdda_src vdda 100

Xcore vdda 0 trim0 trim1 trim2 trim3 trim4 trim5_n vref ibaref_core

* TRIM BUS
* Unpowered driver: every input low through 1 kOhm, which is code 32
Rbit0 trim0 0 1k
Rbit1 trim1 0 1k
Rbit2 trim2 0 1k
Rbit3 trim3 0 1k
Rbit4 trim4 0 1k
Rbit5n trim5_n 0 1k

* NEXT STAGE
XCnext vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
save vref i(vdda)
tran 2u 6m uic

* The .op of this self-biased core lands on its zero-current or high-current state, so the
* current is taken late in a transient.
meas tran idda avg i(vdda) from=5m to=6m
meas tran vref_end avg v(vref) from=5m to=6m
let core_current = -1e9 * idda
let vref_mv = 1000 * vref_end
echo "core_current_na = $&core_current"
echo "vref_mv = $&vref_mv"
.endc
.end
