* VREF next stage and the tester's target source

* NEXT STAGE
* 2 pF of gate load stands for the user's next stage, drawn as a kit MIM capacitor.
XCnext vref 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* TESTER
Vtarget vtarget_src 0 dc {vref_nominal}
Rtarget vtarget_src vtarget 10k
Ctarget vtarget 0 10p
