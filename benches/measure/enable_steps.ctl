* VREF step at each edge of CMP_EN
* Needs the saved waveforms vref, cmp_en and vddd. The step is how far VREF leaves the band between
* its mean just before the edge and its mean once settled after it, so a code applied on the same
* edge counts only where it overshoots.
.control
let last = length(time) - 1
let half_en = v(vddd)[last] / 2
let t_end = time[last]
let t_en_rise = -1
let t_en_fall = -1
meas tran t_en_rise when v(cmp_en)=$&half_en rise=1
meas tran t_en_fall when v(cmp_en)=$&half_en fall=1

* RISING EDGE
let rise_ok = 0
if t_en_rise > 100u
  if t_end > t_en_rise + 2m
    let rise_ok = 1
  end
end
if rise_ok = 1
  let t_from = t_en_rise - 100u
  let t_to = t_en_rise - 1u
  meas tran rise_before avg v(vref) from=$&t_from to=$&t_to
  let t_from = t_en_rise + 1.5m
  let t_to = t_en_rise + 2m
  meas tran rise_after avg v(vref) from=$&t_from to=$&t_to
  meas tran rise_high max v(vref) from=$&t_en_rise to=$&t_from
  meas tran rise_low min v(vref) from=$&t_en_rise to=$&t_from
  let band_high = rise_before
  let band_low = rise_after
  if rise_after > rise_before
    let band_high = rise_after
    let band_low = rise_before
  end
  let rise_step = 0
  if rise_high - band_high > rise_step
    let rise_step = rise_high - band_high
  end
  if band_low - rise_low > rise_step
    let rise_step = band_low - rise_low
  end
  let rise_step_mv = 1000 * rise_step
  echo "enable_rise_step_mv = $&rise_step_mv"
else
  echo "CMP_EN has no rising edge with 2 ms of run after it, so no enable step"
end

* FALLING EDGE
let fall_ok = 0
if t_en_fall > t_en_rise
  if t_end > t_en_fall + 1m
    let fall_ok = 1
  end
end
if fall_ok = 1
  let t_from = t_en_fall - 100u
  let t_to = t_en_fall - 1u
  meas tran fall_before avg v(vref) from=$&t_from to=$&t_to
  let t_from = t_end - 0.5m
  meas tran fall_after avg v(vref) from=$&t_from to=$&t_end
  meas tran fall_high max v(vref) from=$&t_en_fall to=$&t_from
  meas tran fall_low min v(vref) from=$&t_en_fall to=$&t_from
  let band_high = fall_before
  let band_low = fall_after
  if fall_after > fall_before
    let band_high = fall_after
    let band_low = fall_before
  end
  let fall_step = 0
  if fall_high - band_high > fall_step
    let fall_step = fall_high - band_high
  end
  if band_low - fall_low > fall_step
    let fall_step = band_low - fall_low
  end
  let fall_step_mv = 1000 * fall_step
  echo "enable_fall_step_mv = $&fall_step_mv"
else
  echo "CMP_EN has no falling edge with 1 ms of run after it, so no enable step"
end

if rise_ok = 1
  if fall_ok = 1
    let step_mv = rise_step_mv
    if fall_step_mv > step_mv
      let step_mv = fall_step_mv
    end
    echo "enable_step_mv = $&step_mv"
  end
end
.endc
