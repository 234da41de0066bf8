* IBAREF comparator powered up with EN already high: VREF step as VDDD ramps
.include spice/ibaref_comparator.spice
.include benches/nominal.spice

* VREF SOURCE, 3 MOHM AND 2 PF
Vref vref_src 0 dc {vref_nominal}
Rref vref_src inp 3Meg
Cref inp 0 2p

* TESTER ON VTARGET, 10 KOHM AND 10 PF, 10 MV OFF VREF
Vtarget target_src 0 dc {vref_nominal - 10m}
Rtarget target_src inn 10k
Ctarget inn 0 10p

* SUPPLY AND DRIVERS
* EN follows VDDD through a driver, as an FSM output that powers up high before reset would.
Vddd vddd_src 0 pwl(0 0 10u 0 {10u + ramp} {vddd})
Rddd vddd_src vddd 10
Ven en_src 0 pwl(0 0 10u 0 {10u + ramp} {vddd})
Ren en_src en_in 1k
Vclk clk_src 0 dc 0
Rclk clk_src clk_in 1k
Xen en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
Xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_1

Xdut vddd 0 inp inn clk en out ibaref_comparator
Xout out 0 0 vddd vddd cmp_out sky130_fd_sc_hd__buf_1

.param ramp = 100n
.csparam vref_nominal = {vref_nominal}

.control
set num_threads=1
save inp vddd
* Both ramps once latched the handover's feedback with PARK low at ff_hot, so GP was never parked.
let worst = 0
foreach ramp 100n 1m
  alterparam ramp = $ramp
  reset
  tran 2u 5m
  meas tran inp_high max v(inp) from=0 to=5m
  meas tran inp_low min v(inp) from=0 to=5m
  let step = 1000 * (inp_high - vref_nominal)
  if 1000 * (vref_nominal - inp_low) > step
    let step = 1000 * (vref_nominal - inp_low)
  end
  echo "ramp $ramp: step $&step mV"
  if step > worst
    let worst = step
  end
end
echo "powerup_step_mv = $&worst"
.endc
.end
