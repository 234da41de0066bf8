* Trim bus held at code 32 and comparator held off
.include benches/trim_code32.spice
Rcmp_en cmp_en 0 1k
Rcmp_clk cmp_clk 0 1k
