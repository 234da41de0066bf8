* VREF at each code of the counting bus, from the mean over the last 0.1 ms of each dwell
* Needs t_count and dwell as node voltages (t_count_node, dwell_node); leaves vref_code.
.control
let t_first = v(t_count_node)[0]
let t_dwell = v(dwell_node)[0]
if time[length(time) - 1] < t_first + 64 * t_dwell
  echo "ERROR: the run ends before the count reaches code 63"
  quit 1
end
let vref_code = vector(64)
let code = 0
while code < 64
  let t_to = t_first + (code + 1) * t_dwell - 5u
  let t_from = t_to - 100u
  meas tran vref_at avg v(vref) from=$&t_from to=$&t_to
  let vref_code[code] = vref_at
  let code = code + 1
end
.endc
