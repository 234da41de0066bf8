* Settling measurement on a stand-in VREF waveform
.param shape = 0
.param t_from_param = 0
.param t_zero_param = 0
.csparam t_from_param = {t_from_param}
.csparam t_zero_param = {t_zero_param}
* shape 0: RC rise with tau = 1 ms; 1: overshoot that falls back into the band late;
* 2: undershoot that rises into the band late; 3: never reaches the band
Vstep step 0 pwl(0 0 1u 0.25)
Rrc step rc 1meg
Crc rc 0 1n
Vshape1 shape1 0 pwl(0 0 1m 0.26 3m 0.26 3.5m 0.25 8m 0.25)
Vshape2 shape2 0 pwl(0 0 1m 0.26 2m 0.24 3.2m 0.24 3.6m 0.25 8m 0.25)
Vshape3 shape3 0 pwl(0 0 1m 0.2 8m 0.2)
Bvref vref 0 V = {shape} == 0 ? v(rc) : ({shape} == 1 ? v(shape1) : ({shape} == 2 ? v(shape2) : v(shape3)))
Rload vref 0 1g
.control
set num_threads=1
save vref
tran 1u 8m
let vfinal = 0.25
let vnominal = 0.2
let t_from = t_from_param
let t_zero = t_zero_param
.endc
.include benches/measure/settle.ctl
.end
