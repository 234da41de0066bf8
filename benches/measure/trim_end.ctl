* Result of an FSM trim search: code, flags, VREF error and the kick at each strobe
* Needs vref_nominal as a node voltage (the tester's source) and the saved
* waveforms vref, vddd, cmp_clk, bit0..bit4, code5, done and fail.
.control
let last = length(time) - 1
let half = v(vddd)[last] / 2

* FINAL CODE AND FLAGS
let low_bits = (v(bit0)[last] gt half) + 2 * (v(bit1)[last] gt half) + 4 * (v(bit2)[last] gt half)
let high_bits = 8 * (v(bit3)[last] gt half) + 16 * (v(bit4)[last] gt half) + 32 * (v(code5)[last] gt half)
let final_code = low_bits + high_bits
let final_done = v(done)[last] gt half
let final_fail = v(fail)[last] gt half
echo "code = $&final_code"
echo "done = $&final_done"
echo "fail = $&final_fail"

* VREF AFTER THE SEARCH
let t_end = time[last]
let t_window = t_end - 0.5m
meas tran vref_end avg v(vref) from=$&t_window to=$&t_end
let nominal = v(vtarget_src)[last]
let vref_mv = 1000 * vref_end
let error_pct = 100 * abs(vref_end - nominal) / nominal
echo "vref_mv = $&vref_mv"

* KICK AT THE STROBES
* Each strobe is compared with the mean VREF just before it; the search has at most 7.
let strobe = 1
let strobes = 0
let excursion = 0
let t_strobe = 0
let t_previous = 0
while strobe <= 7
  meas tran t_strobe when v(cmp_clk)=$&half rise=$&strobe
  if t_strobe > t_previous
    let strobes = strobes + 1
    let t_before = t_strobe - 20u
    let t_settle = t_strobe - 1u
    let t_after = t_strobe + 100u
    meas tran vref_before avg v(vref) from=$&t_before to=$&t_settle
    meas tran vref_high max v(vref) from=$&t_strobe to=$&t_after
    meas tran vref_low min v(vref) from=$&t_strobe to=$&t_after
    let kick = abs(vref_high - vref_before)
    if abs(vref_low - vref_before) > kick
      let kick = abs(vref_low - vref_before)
    end
    if kick > excursion
      let excursion = kick
    end
    let t_previous = t_strobe
  end
  let strobe = strobe + 1
end
let excursion_mv = 1000 * excursion
echo "strobes = $&strobes"
echo "strobe_excursion_mv = $&excursion_mv"

* A search that did not end with DONE high and FAIL low gives no trimmed VREF.
if final_done = 1
  if final_fail = 0
    if strobes >= 6
      echo "vref_error_pct = $&error_pct"
    else
      echo "fewer than 6 strobes seen, so the search did not run"
    end
  else
    echo "FAIL is asserted: the trim range does not cover VTARGET"
  end
else
  echo "DONE is low: the search did not finish"
end
.endc
