* IBAREF supply rejection at 100 Hz, 1 kHz and 10 kHz
.include spice/ibaref_top.spice
.include benches/nominal.spice
.param vdd_ramp = 10u vddd_delay = 0
.param ripple = 10m
.include benches/supplies.spice
.include benches/loads.spice
.include benches/trim_drive.spice
* The ripple on VREF is tens of microvolts, so the solution must hold a small fraction of that.
.options reltol=1e-6 vntol=1e-10

.csparam vdd_run = {vdd}
.csparam ripple_run = {ripple}

.control
set num_threads=1

* RIPPLE ON VDDA
* VDDA rises in 10 us and holds until the core has settled at 6 ms. The ripple then runs 4 ms at 10 kHz,
* 7 ms at 1 kHz and 24 ms at 100 Hz, each burst starting at a zero of its sine, drawn as 64 PWL points a
* period on the supply source, so it reaches VDDA through the supply's own 100 Ohm.
setplot const
let points = 64
compose burst_start values 6m 10m 17m
compose burst_stop values 10m 17m 41m
compose burst_freq values 10k 1k 100
let total = 3
let burst = 0
while burst < 3
  let total = total + floor((burst_stop[burst] - burst_start[burst]) * burst_freq[burst] * points)
  let burst = burst + 1
end
let wave = vector(2 * total)
let wave[0] = 0
let wave[1] = 0
let wave[2] = 10u
let wave[3] = vdd_run
let wave[4] = burst_start[0]
let wave[5] = vdd_run
let index = 6
let burst = 0
while burst < 3
  let count = floor((burst_stop[burst] - burst_start[burst]) * burst_freq[burst] * points)
  let sample = 1
  while sample <= count
    let wave[index] = burst_start[burst] + sample / (points * burst_freq[burst])
    let wave[index + 1] = vdd_run + ripple_run * sin(2 * pi * sample / points)
    let index = index + 2
    let sample = sample + 1
  end
  let burst = burst + 1
end
alter @vdda[pwl] = wave

save vref vdda vtarget_src
tran 2u 41m 0 10u uic
let vnominal = v(vtarget_src)[0]
set ripple_applied = "$&ripple_run"

* WINDOWS
* Each window skips the first 3 ms of its burst, so the loop's response to the onset has died away.
set band = "10khz"
set ripple_freq = 10k
set window_from = 9m
set window_periods = 10
.endc
.include benches/measure/psrr.ctl
.control
set band = "1khz"
set ripple_freq = 1k
set window_from = 13m
set window_periods = 4
.endc
.include benches/measure/psrr.ctl
.control
set band = "100hz"
set ripple_freq = 100
set window_from = 20m
set window_periods = 2
.endc
.include benches/measure/psrr.ctl
.end
