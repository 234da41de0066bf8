* IBAREF core alone for the model fit, with its source impedances and next stage
* The deck that includes this file drives vdda_src, bit0 to bit4 and bit5n.

Rdda vdda_src vdda 100
Xcore vdda 0 trim0 trim1 trim2 trim3 trim4 trim5_n vref ibaref_core

* TRIM BUS
Rbit0 bit0 trim0 1k
Rbit1 bit1 trim1 1k
Rbit2 bit2 trim2 1k
Rbit3 bit3 trim3 1k
Rbit4 bit4 trim4 1k
Rbit5n bit5n trim5_n 1k

* NEXT STAGE
XCnext vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
