* Trim-search result on stand-in waveforms: code 45, six strobes, two kicks
.param done_level = 1.8
.param fail_level = 0
.param kick_second = 0.3m
.param kick_fifth = -0.7m
Vddd vddd 0 dc 1.8
Vtarget_src vtarget_src 0 dc 0.25
Vcmp_clk cmp_clk 0 pulse(0 1.8 5.5m 10n 10n 0.5m 1m 6)
* 45 = 101101
Vbit0 bit0 0 dc 1.8
Vbit1 bit1 0 dc 0
Vbit2 bit2 0 dc 1.8
Vbit3 bit3 0 dc 1.8
Vbit4 bit4 0 dc 0
Vcode5 code5 0 dc 1.8
Vdone done 0 pwl(0 0 12m 0 12.001m {done_level})
Vfail fail 0 pwl(0 0 12m 0 12.001m {fail_level})
* VREF: 0.2475 with a kick at the second strobe and another at the fifth
Vvref vref 0 pwl(0 0.2475 6.5m 0.2475 6.50001m {0.2475 + kick_second} 6.52m 0.2475
+ 9.5m 0.2475 9.50001m {0.2475 + kick_fifth} 9.52m 0.2475 14m 0.2475)
.control
set num_threads=1
save vref vtarget_src vddd cmp_clk bit0 bit1 bit2 bit3 bit4 code5 done fail
tran 1u 14m
.endc
.include benches/measure/trim_end.ctl
.end
