IBAREF trim controller through d_cosim against a digital comparator stand-in

.param vddd = 1.8
.param target_code = 45
.param vref_zero = 0.22
.param lsb = 1m
.csparam vddd = {vddd}

* TESTER
Vclk clk 0 pulse(0 {vddd} 0.5m 1u 1u 0.499m 1m)
Vrst rst_n 0 pwl(0 0 0.3m 0 0.301m {vddd})
Vstart start 0 pwl(0 0 1.2m 0 1.201m {vddd} 3.2m {vddd} 3.201m 0)

Ainputs [clk rst_n start] [clk_d rst_n_d start_d] input_bridge
.model input_bridge adc_bridge in_low={vddd / 2} in_high={vddd / 2}

* TRIM CONTROLLER
Afsm [cmp_out_d start_d rst_n_d clk_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d trim5_n_d cmp_en_d cmp_clk_d done_d fail_d]
+ ibaref_trim
.model ibaref_trim d_cosim simulation="$ROOT/build/cosim/ibaref_trim_cosim.so"

Aoutputs [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d trim5_n_d cmp_en_d cmp_clk_d done_d fail_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 trim5_n cmp_en cmp_clk done fail] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* COMPARATOR STAND-IN
* VREF follows the core-side bus, so bit 5 counts when trim5_n is low.
Bvref vref 0 V = {vref_zero} + {lsb} * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)
+ + 16 * v(trim4) + 32 * ({vddd} - v(trim5_n))) / {vddd}
Vtarget vtarget 0 {vref_zero + lsb * (target_code + 0.5)}

Adecide [%vd(vref vtarget)] [above_d] decide
.model decide adc_bridge in_low=0 in_high=0
Aoff cmp_en_d cmp_off_d invert
.model invert d_inverter
Alatch above_d cmp_clk_d null cmp_off_d cmp_out_d null strobe_latch
.model strobe_latch d_dff

.control
set num_threads=1
tran 10u 16m

* FINAL STATE
* Control vectors get names of their own, because a let on a node name replaces that node's waveform.
let last = length(time) - 1
let half = vddd / 2
let upper_bits = 32 * (v(trim5)[last] gt half) + 16 * (v(trim4)[last] gt half) + 8 * (v(trim3)[last] gt half)
let lower_bits = 4 * (v(trim2)[last] gt half) + 2 * (v(trim1)[last] gt half) + (v(trim0)[last] gt half)
let final_code = upper_bits + lower_bits
let final_done = v(done)[last] gt half
let final_fail = v(fail)[last] gt half
let final_cmp_en = v(cmp_en)[last] gt half
echo "code = $&final_code"
echo "done = $&final_done"
echo "fail = $&final_fail"
echo "cmp_en = $&final_cmp_en"
meas tran done_time when v(done) = half rise = 1

set wr_singlescale
set wr_vecnames
wrdata fsm_cosim_smoke.txt v(clk) v(cmp_clk) v(cmp_en) v(done) v(fail) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(trim5_n)
.endc
.end
