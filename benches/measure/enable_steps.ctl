* VREF step at each edge of CMP_EN
* Needs the saved waveforms vref, cmp_en and vddd. The step is how far VREF leaves the band between
* its mean just before the edge and its mean once settled after it, so a code applied on the same
* edge counts only where it overshoots. After the rise VREF is settled 1.5 to 2 ms on; after the
* fall, over the last 0.5 ms of the run, which must end at least 1 ms after it.
.control
let last = length(time) - 1
let half_en = v(vddd)[last] / 2
let t_end = time[last]
let t_en_rise = -1
let t_en_fall = -1
meas tran t_en_rise when v(cmp_en)=$&half_en rise=1
meas tran t_en_fall when v(cmp_en)=$&half_en fall=1

* EDGE 0 IS THE RISE, EDGE 1 THE FALL
let steps_found = 0
let step_mv = 0
let edge = 0
while edge < 2
  let edge_ok = 0
  if edge = 0
    let t_edge = t_en_rise
    let t_from = t_en_rise + 1.5m
    let t_to = t_en_rise + 2m
    if t_en_rise > 100u
      if t_end > t_to
        let edge_ok = 1
      end
    end
  else
    let t_edge = t_en_fall
    let t_from = t_end - 0.5m
    let t_to = t_end
    if t_en_fall > t_en_rise
      if t_end > t_en_fall + 1m
        let edge_ok = 1
      end
    end
  end
  if edge_ok = 1
    let t_before = t_edge - 100u
    let t_settle = t_edge - 1u
    meas tran level_before avg v(vref) from=$&t_before to=$&t_settle
    meas tran level_after avg v(vref) from=$&t_from to=$&t_to
    meas tran level_high max v(vref) from=$&t_edge to=$&t_from
    meas tran level_low min v(vref) from=$&t_edge to=$&t_from
    let band_high = level_before
    let band_low = level_after
    if level_after > level_before
      let band_high = level_after
      let band_low = level_before
    end
    let step = 0
    if level_high - band_high > step
      let step = level_high - band_high
    end
    if band_low - level_low > step
      let step = band_low - level_low
    end
    let edge_mv = 1000 * step
    if edge = 0
      echo "enable_rise_step_mv = $&edge_mv"
    else
      echo "enable_fall_step_mv = $&edge_mv"
    end
    if edge_mv > step_mv
      let step_mv = edge_mv
    end
    let steps_found = steps_found + 1
  else
    if edge = 0
      echo "CMP_EN has no rising edge with 2 ms of run after it, so no enable step"
    else
      echo "CMP_EN has no falling edge with 1 ms of run after it, so no enable step"
    end
  end
  let edge = edge + 1
end

if steps_found = 2
  echo "enable_step_mv = $&step_mv"
end
.endc
