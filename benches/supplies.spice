* Supplies through their source resistance, and the top level
* The deck sets vdd_ramp (VDDA rise time from 0 V) and vddd_delay (when VDDD starts to rise).

Vdda vdda_src 0 dc {vdd} pwl(0 0 {vdd_ramp} {vdd})
Rdda vdda_src vdda 100
Vddd vddd_src 0 dc {vddd} pwl(0 0 {vddd_delay + 1n} 0 {vddd_delay + 10u} {vddd})
Rddd vddd_src vddd 10
Cddd vddd 0 100p

* Corner supply, read back in .control
Vcorner vdd_corner 0 dc {vdd}

Xtop vdda vddd 0 vref vtarget trim0 trim1 trim2 trim3 trim4 trim5_n cmp_en cmp_clk cmp_out ibaref_top
