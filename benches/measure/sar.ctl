* Successive approximation over a swept VREF, with the FSM's rule
* Needs vref_code (VREF at codes 0 to 63) and target; leaves code.
.control
if length(vref_code) <> 64
  echo "ERROR: the code sweep does not hold 64 codes"
  quit 1
end
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  if vref_code[trial] < target
    let code = trial
  end
  let weight = weight / 2
end
echo "trim_code = $&code"
.endc
