* Counting bus read back through a stand-in VREF of 0.2 V + 1 mV per code, then held at one code
.param vddd = 1.8
.param t_count = 1m dwell = 0.2m
.param hold = 45
.csparam hold = {hold}
.include benches/trim_count.spice
Bvref vref 0 V = 0.2 + 1m * (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4)
+ + 32 * ({vddd} - v(trim5_n))) / {vddd}
Rload vref 0 1g
.control
set num_threads=1
save vref t_count_node dwell_node bit0
tran 1u 13.9m
.endc
.include benches/measure/count.ctl
.control
let index = 0
let worst = 0
while index < 64
  let miss = abs(vref_code[index] - 0.2 - 1m * index)
  if miss > worst
    let worst = miss
  end
  let index = index + 1
end
let worst_uv = 1e6 * worst
echo "count_error_uv = $&worst_uv"
let code = hold
let vddd_level = 1.8
.endc
.include benches/hold_code.ctl
.control
save vref
tran 1u 1m
meas tran held avg v(vref) from=0.5m to=1m
let held_mv = 1000 * held
echo "held_mv = $&held_mv"
.endc
.end
