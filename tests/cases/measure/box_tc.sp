* Box TC of a stand-in VREF with a set slope and curvature
.param slope = 100e-6
.param curve = 0
Bvref vref 0 V = 0.25 * (1 + {slope} * (temper - 27) + {curve} * (temper - 35) * (temper - 35))
Rload vref 0 1g
Vdummy dummy 0 dc 0
.control
set num_threads=1
dc temp 0 70 5
let vref_temp = v(vref)
let span = 70
.endc
.include benches/measure/box_tc.ctl
.end
