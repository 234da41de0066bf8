* Supply rejection at one ripple frequency, from a fit over whole periods of the ripple
* Needs the shell variables band (the figures' label, e.g. 1khz), ripple_freq, window_from, window_periods
* and ripple_applied (the source's amplitude in V), and the saved v(vdda) and v(vref) with vnominal.
* Offset, slope, sine and cosine are fitted to each node over the window, so a VREF that still drifts
* slowly adds nothing at the ripple frequency.
.control
if $?band = 0
  echo "ERROR: no band is set, so the figures have no name"
  quit 1
end
if $?ripple_freq = 0
  echo "ERROR: no ripple_freq is set"
  quit 1
end
if $?window_from = 0
  echo "ERROR: no window_from is set"
  quit 1
end
if $?window_periods = 0
  echo "ERROR: no window_periods is set"
  quit 1
end
if $?ripple_applied = 0
  echo "ERROR: no ripple_applied is set"
  quit 1
end
let fit_freq = $ripple_freq
let fit_from = $window_from
let fit_periods = $window_periods
let applied = $ripple_applied
if fit_freq <= 0
  echo "ERROR: ripple_freq is $&fit_freq Hz"
  quit 1
end
if fit_periods < 1
  echo "ERROR: the window holds $&fit_periods periods"
  quit 1
end
if abs(fit_periods - floor(fit_periods + 0.5)) > 1e-9
  echo "ERROR: the window holds $&fit_periods periods, not a whole number"
  quit 1
end
let fit_to = fit_from + fit_periods / fit_freq
if time[length(time) - 1] < fit_to - 1n
  echo "ERROR: the run ends before the window of the $band ripple"
  quit 1
end

* WINDOW
* Each sample is weighted by half the gap between its neighbours, and every average below uses the
* same weights, so the fit is an exact least-squares fit on the samples that the run took.
let samples = length(time)
let first = floor(samples * mean(time lt fit_from) + 0.5)
let last = floor(samples * mean(time lt fit_to + 1n) + 0.5) - 1
if first < 1
  echo "ERROR: the $band window starts at the first sample"
  quit 1
end
if last > samples - 2
  echo "ERROR: the run has no sample after the $band window"
  quit 1
end
let weight = (time[first + 1, last + 1] - time[first - 1, last - 1]) / 2
let weight = weight / mean(weight)
let fit_time = time[first, last]
let fit_vdda = v(vdda)[first, last]
let fit_vref = v(vref)[first, last]

* WORKING STATE
let level_pct = 100 * mean(weight * fit_vref) / vnominal
if level_pct < 80
  echo "ERROR: VREF is $&level_pct % of the nominal in the $band window, so the core is not working"
  quit 1
end
if level_pct > 120
  echo "ERROR: VREF is $&level_pct % of the nominal in the $band window, so the core is not working"
  quit 1
end

* BASIS
* The sine and cosine are made orthogonal to offset, slope and each other, so the fit needs no matrix.
* A sine at a harmonic of the ripple leaks into the fit through the slope term by a few percent of its
* own amplitude, which is harmless for the small harmonics of a 10 mV ripple.
let fit_ramp = fit_time - mean(weight * fit_time)
let ramp_norm = mean(weight * fit_ramp * fit_ramp)
let fit_sin = sin(2 * pi * fit_freq * fit_time)
let fit_cos = cos(2 * pi * fit_freq * fit_time)
let sin_rest = fit_sin - mean(weight * fit_sin) - (mean(weight * fit_sin * fit_ramp) / ramp_norm) * fit_ramp
let sin_norm = mean(weight * sin_rest * sin_rest)
let cos_sin = mean(weight * fit_cos * sin_rest)
let cos_rest = fit_cos - mean(weight * fit_cos) - (mean(weight * fit_cos * fit_ramp) / ramp_norm) * fit_ramp
let cos_rest = cos_rest - (cos_sin / sin_norm) * sin_rest
let cos_norm = mean(weight * cos_rest * cos_rest)

* AMPLITUDES
let amplitude = vector(2)
let node_index = 0
foreach node fit_vdda fit_vref
  let cos_part = mean(weight * $node * cos_rest) / cos_norm
  let sin_part = mean(weight * $node * sin_rest) / sin_norm - cos_part * cos_sin / sin_norm
  let amplitude[node_index] = sqrt(sin_part * sin_part + cos_part * cos_part)
  let node_index = node_index + 1
end
let supply_ripple = amplitude[0]
let vref_ripple = amplitude[1]

* A supply ripple far from the applied one means the ripple did not reach the pin as intended.
if supply_ripple < 0.8 * applied
  let supply_mv = 1000 * supply_ripple
  echo "ERROR: VDDA ripple of $&supply_mv mV at $band against the $ripple_applied V applied"
  quit 1
end
if supply_ripple > 1.2 * applied
  let supply_mv = 1000 * supply_ripple
  echo "ERROR: VDDA ripple of $&supply_mv mV at $band against the $ripple_applied V applied"
  quit 1
end
* Below 1 nV the fit reads the solver's own residue, not the circuit.
if vref_ripple < 1n
  let vref_uv = 1e6 * vref_ripple
  echo "ERROR: VREF ripple of $&vref_uv uV at $band is below what the run resolves"
  quit 1
end

let rejection = 20 * log10(supply_ripple / vref_ripple)
let supply_mv = 1000 * supply_ripple
let vref_uv = 1e6 * vref_ripple
echo "vdda_ripple_{$band}_mv = $&supply_mv"
echo "vref_ripple_{$band}_uv = $&vref_uv"
echo "psrr_{$band}_db = $&rejection"
.endc
