* Settling of v(vref) into the 1% band around vfinal
* Needs vfinal, vnominal (the declared nominal VREF), t_from (crossings before it are ignored) and t_zero (the time the figure counts from).
* A VREF that ends outside the band has no settling time, so none is printed and the run fails.
.control
let band_low = 0.99 * vfinal
let band_high = 1.01 * vfinal
let t_low = t_from
let t_high = t_from
meas tran t_low when v(vref)=$&band_low cross=last from=$&t_from
meas tran t_high when v(vref)=$&band_high cross=last from=$&t_from

* END OF THE RUN
let t_end = time[length(time) - 1]
let t_window = t_end - 100u
meas tran vref_end avg v(vref) from=$&t_window to=$&t_end
let final_error = 100 * abs(vref_end - vfinal) / vfinal
let started = 100 * vref_end / vnominal
echo "final_error_pct = $&final_error"
echo "started_pct = $&started"

let t_settled = t_low
if t_high > t_low
  let t_settled = t_high
end
let settle = 1000 * (t_settled - t_zero)
if settle < 0
  let settle = 0
end
if final_error <= 1
  echo "settle_ms = $&settle"
else
  echo "VREF ends outside the 1% band, so no settling time is given"
end
.endc
