* VREF step at each edge of CMP_EN
* Needs the saved waveforms vref, cmp_en and vddd. A straight line is fitted to VREF over the 0.4 ms
* before the edge, and the step is the largest distance of VREF from that line after it: up to the
* first strobe, 5.4 ms after the rise, and to the end of the run after the fall, which must come at
* least 1 ms later. A drift that the line follows therefore neither hides a step nor makes one.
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
    let t_to = t_en_rise + 5.4m
    if t_en_fall > t_en_rise
      if t_en_fall < t_to
        let t_to = t_en_fall - 1u
      end
    end
    if t_en_rise > 0.5m
      if t_end > t_to
        let edge_ok = 1
      end
    end
  else
    let t_edge = t_en_fall
    let t_to = t_end
    if t_en_fall > t_en_rise
      if t_end > t_en_fall + 1m
        let edge_ok = 1
      end
    end
  end
  if edge_ok = 1
    let t_fit = t_edge - 0.4m
    let t_middle = t_edge - 0.2m
    let t_settle = t_edge - 1u
    meas tran level_early avg v(vref) from=$&t_fit to=$&t_middle
    meas tran level_late avg v(vref) from=$&t_middle to=$&t_settle
    let slope = (level_late - level_early) / (t_settle - t_fit) * 2
    let level_mid = (level_early + level_late) / 2
    let t_mid = (t_fit + t_settle) / 2
    let distance = abs(v(vref) - level_mid - slope * (time - t_mid))
    let inside = (time ge t_edge) * (time le t_to)
    let edge_mv = 1000 * vecmax(distance * inside)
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
      echo "CMP_EN has no rising edge with 0.5 ms before it and 5.4 ms of run after it, so no enable step"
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
