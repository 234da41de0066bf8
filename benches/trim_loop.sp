* IBAREF trim loop with the FSM in the loop
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.include benches/supplies.spice
.include benches/loads.spice

* START comes 4 ms after the supply ramp, so the core has settled before CMP_EN rises at 5 ms. DONE
* rises at 17 ms, and VREF is read over the last 0.5 ms.
.param start_delay = 3m
.include benches/trim_fsm.spice

.control
set num_threads=1
save vref vtarget vtarget_src vddd cmp_en cmp_clk bit0 bit1 bit2 bit3 bit4 code5 done fail
* A 2 us largest step gave the same code, error, strobe excursion and enable steps as 1 us at tt.
tran 2u 20m uic
.endc
.include benches/measure/trim_end.ctl
.include benches/measure/enable_steps.ctl
.include benches/measure/after_done.ctl
.end
