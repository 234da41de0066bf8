* Held temperature sweep of a stand-in VREF that rises from 0 V at every hold
* Its level has a set slope, and its time constant is tau_low below split_c and tau_high above.
.param slope = 1m
.param tau_low = 0.1m
.param tau_high = 0.45m
.param split_c = 47
.param hold_start = 3m
.param hold_tries = 4
.csparam hold_start = {hold_start}
.csparam hold_tries = {hold_tries}
Bvref vref 0 V = 0.25 * (1 + {slope} * (temper - 27)) * (1 - exp(-time / (temper < {split_c} ? {tau_low} : {tau_high})))
Rload vref 0 1g
.control
set num_threads=1
.endc
.include benches/measure/temp_hold.ctl
.include benches/measure/box_tc.ctl
.end
