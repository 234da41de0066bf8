* Return of v(vref) after each VDDA dip, into 1% of the settled value before the first dip
* Needs dip_first, dip_period, dip_count, dip_edge, dip_hold (one value, or one per dip) and vnominal, the saved v(vref) and v(vdda),
* and core_current, the VDDA current. A dip whose current over the last 50 us of its hold (the last half of a shorter hold) is under a
* tenth of the current before the dip counts as one that collapses the loop.
* The return counts from the start of the rising edge. A dip that leaves VREF outside the band at the
* end of its window gives no return time and counts as unreturned.
.control
let t_last = time[length(time) - 1]
let t_needed = dip_first + dip_count * dip_period - 10u
if t_last < t_needed
  echo "ERROR: the run ends before the window of the last dip"
  quit 1
end

let holds_given = length(dip_hold)
if holds_given <> 1
  if holds_given <> dip_count
    echo "ERROR: dip_hold has $&holds_given values for $&dip_count dips"
    quit 1
  end
end
let t_settled = dip_first - 100u
meas tran vref_before avg v(vref) from=$&t_settled to=$&dip_first
let started = 100 * vref_before / vnominal
echo "started_pct = $&started"
let band_low = 0.99 * vref_before
let band_high = 1.01 * vref_before

let unreturned = 0
let collapse_level = -1
let collapsed = 0
let dip = 0
while dip < dip_count
  let t_dip = dip_first + dip * dip_period
  if holds_given = 1
    let hold = dip_hold
  else
    let hold = dip_hold[dip]
  end
  let t_rise = t_dip + dip_edge + hold
  let t_stop = t_dip + dip_period - 10u
  let t_before = t_dip - 100u
  let t_tail = t_stop - 100u
  let hold_window = 50u
  if hold < 100u
    let hold_window = hold / 2
  end
  let t_hold = t_rise - hold_window
  meas tran current_before avg core_current from=$&t_before to=$&t_dip
  meas tran current_hold avg core_current from=$&t_hold to=$&t_rise
  meas tran vdda_low min v(vdda) from=$&t_dip to=$&t_rise
  meas tran vref_low min v(vref) from=$&t_dip to=$&t_stop
  meas tran vref_tail avg v(vref) from=$&t_tail to=$&t_stop

  * LAST BAND CROSSING
  let t_low = t_dip
  let t_high = t_dip
  meas tran t_low when v(vref)=$&band_low cross=last from=$&t_dip to=$&t_stop
  meas tran t_high when v(vref)=$&band_high cross=last from=$&t_dip to=$&t_stop
  let t_back = t_low
  if t_high > t_low
    let t_back = t_high
  end
  let back_ms = 1000 * (t_back - t_rise)
  if back_ms < 0
    let back_ms = 0
  end

  let low_pct = 100 * vref_low / vref_before
  let hold_pct = 100 * current_hold / current_before
  if hold_pct < 10
    if vdda_low > collapse_level
      let collapse_level = vdda_low
    end
    let collapsed = 1
  end
  echo "dip_level_v = $&vdda_low"
  echo "dip_low_pct = $&low_pct"
  echo "hold_current_pct = $&hold_pct"
  let tail_error = 100 * abs(vref_tail - vref_before) / vref_before
  if tail_error <= 1
    echo "return_ms = $&back_ms"
  else
    echo "VREF is outside the 1% band at the end of this dip's window, so it has no return time"
    let unreturned = unreturned + 1
  end
  let dip = dip + 1
end

echo "unreturned_dips = $&unreturned"
if collapsed = 1
  echo "collapse_level_v = $&collapse_level"
else
  echo "no dip cut the core current to a tenth"
end
.endc
