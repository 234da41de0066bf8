* Core-current measurement on a stand-in supply load with a known answer
.param late_na = 45
* 100 nA until 4.99 ms, then late_na: only the last millisecond may enter the figure
Vdda vdda 0 dc 1.5
Iload vdda 0 pwl(0 100n 4.99m 100n 5m {late_na * 1n} 7m {late_na * 1n})
Vref vref 0 dc 0.224
.control
set num_threads=1
save vref i(vdda)
tran 2u 6m
.endc
.include benches/measure/core_current.ctl
.end
