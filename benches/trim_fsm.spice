* Tester and trim FSM driving the core through the FSM's output impedance

* TESTER
* 1 kHz clock rising at 1, 2, 3 ... ms; RST_N released at 0.3 ms; START high across the edge at
* 1 ms plus start_delay, a parameter of the bench. CMP_EN rises on the next edge and DONE 12
* cycles after it.
Vclk clk_src 0 pulse(0 {vddd} 1m 10n 10n 0.5m 1m)
Rclk clk_src clk 1k
Vrst_n rst_n_src 0 pwl(0 0 0.3m 0 {0.3m + 10n} {vddd})
Rrst_n rst_n_src rst_n 1k
Vstart start_src 0 pwl(0 0 {0.6m + start_delay} 0 {0.6m + start_delay + 10n} {vddd}
+ {1.6m + start_delay} {vddd} {1.6m + start_delay + 10n} 0)
Rstart start_src start 1k

* FSM
Ain [clk rst_n start cmp_out] [clk_d rst_n_d start_d cmp_out_d] to_logic
.model to_logic adc_bridge(in_low={0.35 * vddd} in_high={0.65 * vddd})
Afsm [cmp_out_d start_d rst_n_d clk_d] [code5_d code4_d code3_d code2_d code1_d code0_d code5_n_d cmp_en_d cmp_clk_d done_d fail_d] fsm
.model fsm d_cosim simulation="$ROOT/build/cosim/ibaref_trim_cosim.so"
Aout [code0_d code1_d code2_d code3_d code4_d code5_n_d cmp_en_d cmp_clk_d code5_d done_d fail_d]
+ [bit0 bit1 bit2 bit3 bit4 bit5n en_out clk_out code5 done fail] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)

* FSM OUTPUT IMPEDANCE
Rbit0 bit0 trim0 1k
Rbit1 bit1 trim1 1k
Rbit2 bit2 trim2 1k
Rbit3 bit3 trim3 1k
Rbit4 bit4 trim4 1k
Rbit5n bit5n trim5_n 1k
Ren en_out cmp_en 1k
Rclk_out clk_out cmp_clk 1k
