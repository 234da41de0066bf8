* Trim-step measurement on a swept stand-in VREF with one odd step
.param odd_code = 40
.param odd_step = 3m
Vcode code 0 dc 0
Bvref vref 0 V = 0.2 + 1m * v(code) + (v(code) > {odd_code} + 0.5 ? {odd_step} : 0)
Rload vref 0 1g
.control
set num_threads=1
dc vcode 0 63 1
let vref_code = v(vref)
.endc
.include benches/measure/steps.ctl
.end
