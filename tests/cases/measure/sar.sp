* Successive approximation over a swept stand-in VREF
.param target_volts = 0.2455
Vcode code 0 dc 0
Bvref vref 0 V = 0.2 + 1m * v(code)
Rload vref 0 1g
Vtarget target 0 dc {target_volts}
.control
set num_threads=1
dc vcode 0 63 1
let vref_code = v(vref)
let target = v(target)[0]
.endc
.include benches/measure/sar.ctl
.end
