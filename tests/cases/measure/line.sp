* Line sensitivity of a stand-in VREF with a set supply slope
.param slope = 5m
Vdda vdda_src 0 dc 1.5
Bvref vref 0 V = 0.25 + {slope} * (v(vdda_src) - 1.5)
Rload vref 0 1g
.control
set num_threads=1
dc vdda 1.4 1.8 0.05
let vref_supply = v(vref)
let supply = v(vdda_src)
.endc
.include benches/measure/line.ctl
.end
