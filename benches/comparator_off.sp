* IBAREF comparator with EN low: VDDD current and current out of VREF
.include spice/ibaref_comparator.spice
.include benches/nominal.spice

* VREF AND TESTER
* INP is held at the nominal through a probe, so its current is what the comparator takes from VREF.
Vref inp_src 0 dc {vref_nominal}
Vprobe inp_src inp dc 0
Vtarget target_src 0 dc {vref_nominal}
Rtarget target_src inn 10k
Ctarget inn 0 10p

* SUPPLIES
* The comparator's VDDD pin has its own probe, so the drivers' leakage stays out of the figure.
Vddd vddd 0 dc {vddd}
Vsupply vddd vddd_cmp dc 0
Ven en_src 0 dc 0
Ren en_src en_in 1k
Vclk clk_src 0 dc 0
Rclk clk_src clk_in 1k
Xen en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
Xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_1

Xdut vddd_cmp 0 inp inn clk en out ibaref_comparator
Xout out 0 0 vddd vddd cmp_out sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save vsupply#branch vprobe#branch
* Idle currents come from a transient, because a failed operating point silently becomes one.
* ngspice puts gmin across every junction, 1.8 pA at 1.8 V, and the extracted comparator has about
* a hundred junctions reverse biased from VDDD, so the default gmin alone reads as 0.15 to 0.2 nA.
option gmin=1e-15
tran 10u 3m
meas tran supply_avg avg i(vsupply) from=2m to=3m
meas tran probe_avg avg i(vprobe) from=2m to=3m
let vddd_off_na = 1e9 * abs(supply_avg)
let vref_off_pa = 1e12 * abs(probe_avg)
echo "vddd_off_na = $&vddd_off_na"
echo "vref_off_pa = $&vref_off_pa"
.endc
.end
