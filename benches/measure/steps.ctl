* Trim steps, each as a share of VREF at its lower code
* Needs vref_code (VREF at codes 0 to 63).
.control
if length(vref_code) <> 64
  echo "ERROR: the code sweep does not hold 64 codes"
  quit 1
end
let lower = vref_code[0,62]
let upper = vref_code[1,63]
let step_pct = 100 * (upper - lower) / lower
let step_min = vecmin(step_pct)
let step_max = vecmax(step_pct)

* CODES OF THE WORST STEPS
let index = 0
let code_min = -1
let code_max = -1
while index < 63
  if step_pct[index] = step_min
    let code_min = index
  end
  if step_pct[index] = step_max
    let code_max = index
  end
  let index = index + 1
end
let vref0_mv = 1000 * vref_code[0]
let vref32_mv = 1000 * vref_code[32]
let vref63_mv = 1000 * vref_code[63]
echo "step_min_pct = $&step_min"
echo "step_max_pct = $&step_max"
echo "step_min_lower_code = $&code_min"
echo "step_max_lower_code = $&code_max"
echo "vref_code0_mv = $&vref0_mv"
echo "vref_code32_mv = $&vref32_mv"
echo "vref_code63_mv = $&vref63_mv"
.endc
