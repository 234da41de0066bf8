* Box-method temperature coefficient over the sweep
* Needs vref_temp (VREF over a temperature sweep) and span (the sweep's width in C).
.control
let vmax = vecmax(vref_temp)
let vmin = vecmin(vref_temp)
let vavg = mean(vref_temp)
let tc = 1e6 * (vmax - vmin) / (vavg * span)
echo "tc_ppm = $&tc"
.endc
