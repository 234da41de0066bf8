* IBAREF temperature coefficient after trim
.include spice/ibaref_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.param t_count = 3m dwell = 0.25m
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_count.spice
.options reltol=1e-5 vntol=1e-8

.control
set num_threads=1

* TRIM AT 1.5 V AND 27 C
* The counting bus visits every code, and the search picks from those VREF values with the FSM's rule.
* Every figure comes from a transient from a discharged core, because .op also finds the zero-current state.
option temp=27
save vref vddd vtarget_src vdd_corner t_count_node dwell_node
alter @vdda[pwl] = [ 0 0 10u 1.5 ]
tran 2u 19.1m uic
let target = v(vtarget_src)[0]
let vdd_run = v(vdd_corner)[0]
let vddd_level = v(vddd)[length(time) - 1]
.endc
.include benches/measure/count.ctl
.include benches/measure/sar.ctl
.include benches/hold_code.ctl
.control

* TEMPERATURE STEPS AT THE CORNER SUPPLY
alter @vdda[pwl] = [ 0 0 10u $&vdd_run ]

* Vectors that outlive each run's plot are kept in the const plot.
setplot const
let vref_temp = vector(15)
let step = 0
while step < 15
  let celsius = 5 * step
  option temp=$&celsius
  save vref
  tran 2u 3m uic
  meas tran vref_at avg v(vref) from=2.8m to=3m
  let vref_temp[step] = vref_at
  let step = step + 1
end
let span = 70
.endc
.include benches/measure/box_tc.ctl
.end
