* Trim bus counting from code 0 to 63, one code each dwell from t_count on, comparator held off
* The deck sets t_count and dwell. Bit sources are pulses, so the count has real edges.

Vbit0 bit0 0 pulse(0 {vddd} {t_count + dwell} 10n 10n {dwell - 10n} {2 * dwell})
Vbit1 bit1 0 pulse(0 {vddd} {t_count + 2 * dwell} 10n 10n {2 * dwell - 10n} {4 * dwell})
Vbit2 bit2 0 pulse(0 {vddd} {t_count + 4 * dwell} 10n 10n {4 * dwell - 10n} {8 * dwell})
Vbit3 bit3 0 pulse(0 {vddd} {t_count + 8 * dwell} 10n 10n {8 * dwell - 10n} {16 * dwell})
Vbit4 bit4 0 pulse(0 {vddd} {t_count + 16 * dwell} 10n 10n {16 * dwell - 10n} {32 * dwell})
Vbit5n bit5n 0 pulse({vddd} 0 {t_count + 32 * dwell} 10n 10n {32 * dwell - 10n} {64 * dwell})

* SOURCE IMPEDANCE
Rbit0 bit0 trim0 1k
Rbit1 bit1 trim1 1k
Rbit2 bit2 trim2 1k
Rbit3 bit3 trim3 1k
Rbit4 bit4 trim4 1k
Rbit5n bit5n trim5_n 1k

* COMPARATOR OFF
Rcmp_en cmp_en 0 1k
Rcmp_clk cmp_clk 0 1k

* Timing, read back in .control
Vt_count t_count_node 0 dc {t_count}
Vdwell dwell_node 0 dc {dwell}
