* Holds the counting bus at one code: turns each bit's pulse into a constant level
* Needs code and vddd_level.
.control
let level0 = vddd_level * (floor(code / 1) - 2 * floor(code / 2))
let level1 = vddd_level * (floor(code / 2) - 2 * floor(code / 4))
let level2 = vddd_level * (floor(code / 4) - 2 * floor(code / 8))
let level3 = vddd_level * (floor(code / 8) - 2 * floor(code / 16))
let level4 = vddd_level * (floor(code / 16) - 2 * floor(code / 32))
let level5n = vddd_level * (1 - floor(code / 32) + 2 * floor(code / 64))
alter @vbit0[pulse] = [ $&level0 $&level0 0 10n 10n 1 2 ]
alter @vbit1[pulse] = [ $&level1 $&level1 0 10n 10n 1 2 ]
alter @vbit2[pulse] = [ $&level2 $&level2 0 10n 10n 1 2 ]
alter @vbit3[pulse] = [ $&level3 $&level3 0 10n 10n 1 2 ]
alter @vbit4[pulse] = [ $&level4 $&level4 0 10n 10n 1 2 ]
alter @vbit5n[pulse] = [ $&level5n $&level5n 0 10n 10n 1 2 ]
.endc
