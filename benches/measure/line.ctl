* Line sensitivity between the ends of a supply sweep
* Needs vref_supply and supply (the swept VDDA); VREF is referred to its value at 1.5 V.
.control
let last = length(vref_supply) - 1
let vmid = vref_supply[0]
let index = 0
while index <= last
  if abs(supply[index] - 1.5) < 1e-6
    let vmid = vref_supply[index]
  end
  let index = index + 1
end
let ls = 100 * abs(vref_supply[last] - vref_supply[0]) / (vmid * (supply[last] - supply[0]))
echo "ls_pct_per_v = $&ls"
.endc
