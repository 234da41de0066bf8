* IBAREF temperature coefficient after the FSM's trim search
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.param hold_start = 3m hold_tries = 4
.include benches/supplies.spice
.include benches/loads.spice
.param start_delay = 0
.include benches/trim_fsm.spice

* HOLD PATH
* Open during the search. Afterwards .control sets these sources to the FSM's code and swaps them
* with the FSM's outputs on the bus, so the code reaches the core through the same 1 kOhm.
Vbit0 hold0 0 pulse(0 0 0 10n 10n 1 2)
Vbit1 hold1 0 pulse(0 0 0 10n 10n 1 2)
Vbit2 hold2 0 pulse(0 0 0 10n 10n 1 2)
Vbit3 hold3 0 pulse(0 0 0 10n 10n 1 2)
Vbit4 hold4 0 pulse(0 0 0 10n 10n 1 2)
Vbit5n hold5n 0 pulse(0 0 0 10n 10n 1 2)
Rhold0 hold0 trim0 1T
Rhold1 hold1 trim1 1T
Rhold2 hold2 trim2 1T
Rhold3 hold3 trim3 1T
Rhold4 hold4 trim4 1T
Rhold5n hold5n trim5_n 1T

* Hold settings, read in .control
.csparam hold_start = {hold_start}
.csparam hold_tries = {hold_tries}

.control
set num_threads=1

* SEARCH AT 1.5 V AND 27 C
option temp=27
save vref vtarget vtarget_src vddd cmp_clk bit0 bit1 bit2 bit3 bit4 code5 done fail vdd_corner
alter @vdda[pwl] = [ 0 0 10u 1.5 ]
* The search needs only its code here: a 5 us largest step gave the same code and TC as 1 us on a
* mismatch sample at tt, in 40% of the time of the search.
tran 5u 15m uic
.endc
.include benches/measure/trim_end.ctl
.control
let code = final_code
let vddd_level = v(vddd)[last]
let vdd_run = v(vdd_corner)[0]
echo "trim_code = $&code"
if final_done = 0
  echo "no TC: DONE is low after the search"
  quit
end
if final_fail = 1
  echo "no TC: FAIL is asserted after the search"
  quit
end
.endc
.include benches/hold_code.ctl
.control

* HOLD AT THE CORNER SUPPLY
* RST_N stays low from here on, so the FSM keeps the comparator off, and its bus outputs are cut off.
* The search runs at trim_loop's tolerances; the holds need reltol=1e-5 to see 0.02 mV.
option reltol=1e-5 vntol=1e-8
alter @vdda[pwl] = [ 0 0 10u $&vdd_run ]
alter @vrst_n[pwl] = [ 0 0 1 0 ]
alter rbit0 = 1T
alter rbit1 = 1T
alter rbit2 = 1T
alter rbit3 = 1T
alter rbit4 = 1T
alter rbit5n = 1T
alter rhold0 = 1k
alter rhold1 = 1k
alter rhold2 = 1k
alter rhold3 = 1k
alter rhold4 = 1k
alter rhold5n = 1k
.endc
.include benches/measure/temp_hold.ctl
.include benches/measure/box_tc.ctl
.end
