ibaref_comparator input offset, kickback and disabled input capacitance
.include spice/ibaref_comparator.spice

* VREF SOURCE, 3 MOHM AND 2 PF
Vref vref_src 0 dc 0.25 ac 1
Rref vref_src inp 3Meg
Cref inp 0 2p
Vprobe inp inp_pin dc 0

* TESTER ON VTARGET, 10 KOHM AND 10 PF
Vtarget target_src 0 dc 0.25
Rtarget target_src inn 10k
Ctarget inn 0 10p

* SUPPLY AND DRIVERS
Vddd vddd 0 {vddd}
Vclk clk_src 0 pulse(0 {vddd} 20u 2n 2n 4u 1m)
Rclk clk_src clk_in 1k
Ven en_src 0 {vddd}
Ren en_src en_in 1k
Xclk clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_1
Xen en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_1

Xdut vddd 0 inp_pin inn clk en out ibaref_comparator

* ENABLED STATE
* Each trial starts where a long enable leaves the comparator, with DLY at VDDD and GP on INP. DLY
* is held there for the operating point because without it the solver can land on the unstable
* balance of PARK against HND with DLY at VSS, which parks GP on INN again by the strobe 20 us later.
.ic v(xdut.dly)={vddd}

.control
set num_threads=1
option reltol=1e-4
save inp inn out vddd inp_pin vprobe#branch xdut.sa xdut.sb xdut.gp

* OFFSET SEARCH
* Each trial starts from the operating point with EN high and strobes once. Eleven halvings of
* +-10.24 mV leave a 0.01 mV interval, and a flip point at either end of the range fails the run.
set low = 0.23976
set high = 0.26024
set failed = 0
set trial = 1
set gp_lag = 0
repeat 11
  let middle = ($low + $high) / 2
  alter vtarget dc = $&middle
  tran 20n 30u 0 0.5u
  meas tran vdd_level find v(vddd) at=1u
  meas tran vout find v(out) at=29u
  meas tran vset find v(xdut.sa) at=23u
  meas tran vreset find v(xdut.sb) at=23u
  meas tran gp_before find v(xdut.gp) at=19.9u
  meas tran inp_before find v(inp) at=19.9u
  let lag = 1000 * abs(gp_before - inp_before)
  if lag > $gp_lag
    set gp_lag = "$&lag"
  end
  if lag > 0.1
    echo error: GP is not on INP before the strobe in trial $trial
    set failed = 1
  end
  let half = vdd_level / 2
  let margin = 0.3 * vdd_level
  if abs(vset - vreset) < 2 * margin
    echo error: no decision in trial $trial
    set failed = 1
  end
  if abs(vout - half) < margin
    echo error: OUT undefined in trial $trial
    set failed = 1
  end
  if (vout > half) ne (vset > half)
    echo error: OUT does not hold the decision in trial $trial
    set failed = 1
  end
  if vout > half
    set low = "$&middle"
  else
    set high = "$&middle"
  end
  let next = $trial + 1
  set trial = "$&next"
end

if $low = 0.23976
  echo error: flip point below the search range
  set failed = 1
end
if $high = 0.26024
  echo error: flip point above the search range
  set failed = 1
end

* KICKBACK IN THE LAST TRIAL
meas tran vbefore find v(inp) at=19.9u
meas tran vhigh max v(inp) from=19.9u to=30u
meas tran vlow min v(inp) from=19.9u to=30u
let kick = 1000 * abs(vhigh - vbefore)
if abs(vlow - vbefore) > abs(vhigh - vbefore)
  let kick = 1000 * abs(vlow - vbefore)
end
set kick_text = "$&kick"

* INPUT CAPACITANCE WITH EN LOW
alter ven dc = 0
ac lin 1 1k 1k
let admittance = i(vprobe) / v(inp_pin)
let cin = 1e12 * imag(admittance) / (2 * pi * 1k)

if $failed = 1
  quit 1
end
let offset = 1000 * (($low + $high) / 2 - 0.25)
echo offset_mv = $&offset
echo kickback_mv = $kick_text
echo cin_off_pf = $&cin
echo gp_lag_mv = $gp_lag
quit 0
.endc
.end
