* VREF after DONE against its settled value
* Needs the saved waveforms vref, done and vddd, and a run that ends at least 2.5 ms after DONE.
* The settled value is the mean over the last 0.5 ms, and the figure is the largest distance from
* it between 0.5 ms after DONE and the end, where the trim procedure lets the tester read VREF.
.control
let last = length(time) - 1
let half_done = v(vddd)[last] / 2
let t_end = time[last]
let t_done = -1
meas tran t_done when v(done)=$&half_done rise=1
if t_done > 0
  if t_end > t_done + 2.5m
    let t_read = t_done + 0.5m
    let t_tail = t_end - 0.5m
    meas tran vref_settled avg v(vref) from=$&t_tail to=$&t_end
    let inside = time ge t_read
    let after_done = 100 * vecmax(abs(v(vref) - vref_settled) * inside) / vref_settled
    echo "vref_after_done_pct = $&after_done"
  else
    echo "the run ends less than 2.5 ms after DONE, so VREF after DONE is not read"
  end
else
  echo "DONE does not rise, so VREF after DONE is not read"
end
.endc
