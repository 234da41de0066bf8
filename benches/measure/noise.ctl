* Output noise at VREF: 0.1 to 10 Hz, 10 Hz to 100 kHz and the density at 1 kHz
* Needs the shell variable vref_settled (VREF at the end of a settled transient of the same run) and a
* circuit whose .op is guided into the state of that transient; v(vref) is the output and vdda the input source.
* The .op must give VREF within 0.1 mV of the transient, because the self-biased core has other DC
* solutions whose noise means nothing.
.control
if $?vref_settled = 0
  echo "ERROR: no vref_settled is set, so the operating point cannot be checked"
  quit 1
end
let settled = $vref_settled
if settled <= 0
  echo "ERROR: vref_settled is $&settled V"
  quit 1
end

* OPERATING POINT
* A save list left by the transient would leave .noise with nothing to write.
save all
op
let vref_op_mv = 1000 * v(vref)
let op_error_mv = abs(vref_op_mv - 1000 * $vref_settled)
echo "vref_op_mv = $&vref_op_mv"
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 0.1
  echo "ERROR: the .op gives VREF = $&vref_op_mv mV against $vref_settled V in the settled transient"
  quit 1
end

* LOW BAND
* The input source needs an AC magnitude for .noise to run; the output noise does not depend on it.
alter @vdda[acmag] = 1
noise v(vref) vdda dec 20 0.1 10
let low_uv = 1e6 * onoise_total
if low_uv > 0
  set noise_low = "$&low_uv"
else
  echo "ERROR: integrated noise from 0.1 to 10 Hz is $&low_uv uV"
  quit 1
end

* HIGH BAND AND SPOT
noise v(vref) vdda dec 20 10 100k
let high_uv = 1e6 * onoise_total
if high_uv > 0
  set noise_high = "$&high_uv"
else
  echo "ERROR: integrated noise from 10 Hz to 100 kHz is $&high_uv uV"
  quit 1
end

* The spectrum is the plot just before the totals, and 1 kHz is one of its points.
setplot previous
let spot_nv = -1
let point = 0
while point < length(frequency)
  if abs(frequency[point] / 1k - 1) < 1e-6
    let spot_nv = 1e9 * onoise_spectrum[point]
  end
  let point = point + 1
end
if spot_nv > 0
  set noise_spot = "$&spot_nv"
else
  echo "ERROR: no positive noise density at 1 kHz"
  quit 1
end

echo "noise_01_10hz_uv = $noise_low"
echo "noise_10hz_100khz_uv = $noise_high"
echo "noise_1khz_nv_rthz = $noise_spot"
.endc
