* Trim bus from the tester, comparator held off

* CODE
* v(code) carries the trim code as a number; alter Vcode to change it.
Vcode code 0 dc 32
Bbit0 bit0 0 V = {vddd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Bbit1 bit1 0 V = {vddd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bbit2 bit2 0 V = {vddd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bbit3 bit3 0 V = {vddd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bbit4 bit4 0 V = {vddd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bbit5n bit5n 0 V = {vddd} * (1 - floor((v(code) + 0.5) / 32) + 2 * floor((v(code) + 0.5) / 64))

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
