* IBAREF comparator decisions at the largest and smallest trim inputs
.include spice/ibaref_comparator.spice
.include benches/nominal.spice

* The defaults cover the three sign-off corners on the extracted core. The widest |VREF - VTARGET|
* of the search is 31.62 mV (code 0) and the smallest half trim step 0.149 mV, both at ss_cold.
.param large_mv = 31.7 small_mv = 0.148

* INPUT SEQUENCE
* One strobe a millisecond from 5.5 ms after EN rises, as the FSM gives them, so that the handover
* of GP from INN to VREF has ended. VREF is stepped at the end of each strobe to -large, +large,
* -small, +small and -large around the target, so every decision after the first flips OUT and the
* small ones follow a large one of the other sign.
.param large = {large_mv / 1000} small = {small_mv / 1000}
.param t_en = 10u t_first = {t_en + 5.5m}
Vref vref_src 0 pwl(0 {vref_nominal - large}
+ {t_first + 0.5m} {vref_nominal - large} {t_first + 0.5m + 1u} {vref_nominal + large}
+ {t_first + 1.5m} {vref_nominal + large} {t_first + 1.5m + 1u} {vref_nominal - small}
+ {t_first + 2.5m} {vref_nominal - small} {t_first + 2.5m + 1u} {vref_nominal + small}
+ {t_first + 3.5m} {vref_nominal + small} {t_first + 3.5m + 1u} {vref_nominal - large})

* VREF SOURCE, 3 MOHM AND 2 PF
Rref vref_src inp 3Meg
Cref inp 0 2p

* TESTER ON VTARGET, 10 KOHM AND 10 PF
Vtarget target_src 0 dc {vref_nominal}
Rtarget target_src inn 10k
Ctarget inn 0 10p

* SUPPLY AND DRIVERS
* EN rises at 10 us, and CLK rises 5.5, 6.5 ... 9.5 ms later for half a period.
Vddd vddd_src 0 dc {vddd}
Rddd vddd_src vddd 10
Cddd vddd 0 100p
Ven en_src 0 pwl(0 0 {t_en} 0 {t_en + 2n} {vddd})
Ren en_src en_in 1k
Vclk clk_src 0 pulse(0 {vddd} {t_first} 2n 2n 0.5m 1m)
Rclk clk_src clk_in 1k
Xen en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
Xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_1

Xdut vddd 0 inp inn clk en out ibaref_comparator

* NEXT STAGE
Xout out 0 0 vddd vddd cmp_out sky130_fd_sc_hd__buf_1

* Input levels, read back in .control, and the first strobe
Vlarge large_node 0 dc {large_mv}
Vsmall small_node 0 dc {small_mv}
.csparam first_strobe = {t_first}

.control
set num_threads=1
save inp inn clk out vddd large_node small_node xdut.gp

* The smallest input leaves about 2 mV between OA and OB, which is near the default reltol's
* error on nodes at 0.8 V and gives decisions that follow the time step. A tighter reltol settles it.
option reltol=1e-5
let stop = first_strobe + 5m
set t_first = "$&first_strobe"
tran 10n $&stop 0 1u

* DECISIONS
* OUT is read 10 us before each strobe ends, when the FSM reads it.
meas tran vdd_level find v(vddd) at=0.4m
let half = vdd_level / 2
let margin = 0.3 * vdd_level
let expected = vector(5)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let errors = 0
let strobe = 0
while strobe < 5
  let t_read = $t_first + strobe * 1m + 0.49m
  meas tran vout find v(out) at=$&t_read
  if abs(vout - half) < margin
    echo "OUT undefined at strobe $&strobe"
    let errors = errors + 1
  else
    if (vout > half) ne expected[strobe]
      echo "wrong decision at strobe $&strobe"
      let errors = errors + 1
    end
  end
  let strobe = strobe + 1
end
echo "decision_errors = $&errors"

* GP AGAINST VREF
* The largest distance of GP from INP 10 us before a strobe, which the handover must have closed.
let gp_lag = 0
let strobe = 0
while strobe < 5
  let t_before = $t_first + strobe * 1m - 10u
  meas tran gp_before find v(xdut.gp) at=$&t_before
  meas tran inp_before find v(inp) at=$&t_before
  let lag = 1000 * abs(gp_before - inp_before)
  if lag > gp_lag
    let gp_lag = lag
  end
  let strobe = strobe + 1
end
echo "gp_lag_mv = $&gp_lag"

* LATCH TIME
* From CLK at the comparator's pin to OUT, on the four strobes that flip OUT. The interval is
* measured by trig and targ because meas keeps only seven digits of an absolute time.
let latch = vector(5)
let strobe = 1
while strobe < 5
  let t_from = $t_first + strobe * 1m - 0.1m
  meas tran t_latch trig v(clk) val=$&half rise=1 td=$&t_from targ v(out) val=$&half cross=1 td=$&t_from
  let latch[strobe] = 1e9 * t_latch
  let strobe = strobe + 1
end
let latch_large = latch[1]
if latch[4] > latch_large
  let latch_large = latch[4]
end
let latch_small = latch[2]
if latch[3] > latch_small
  let latch_small = latch[3]
end
let large_level = large_node[0]
let small_level = small_node[0]
echo "large_input_mv = $&large_level"
echo "small_input_mv = $&small_level"
echo "latch_large_ns = $&latch_large"
echo "latch_small_ns = $&latch_small"
.endc
.end
