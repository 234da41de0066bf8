* Mean VDDA current and VREF over the last millisecond of a 6 ms transient
* The .op of this self-biased core lands on its zero-current or high-current state, so the
* current is taken late in a transient from discharged nodes, once the core has settled.
.control
if time[length(time) - 1] < 6m - 1n
  echo "ERROR: the run ends before 6 ms, so the last millisecond is missing"
  quit 1
end
meas tran idda avg i(vdda) from=5m to=6m
meas tran vref_end avg v(vref) from=5m to=6m
let core_current = -1e9 * idda
let vref_mv = 1000 * vref_end
echo "core_current_na = $&core_current"
echo "vref_mv = $&vref_mv"
.endc
