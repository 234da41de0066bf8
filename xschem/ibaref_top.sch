v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IBAREF top level: core on VDDA, trim comparator and digital interface on VDDD} -200 -340 0 0 0.4 0.4 {}
T {Trim bus and comparator controls pass through kit standard cells on VDDD.} -200 -300 0 0 0.25 0.25 {}
T {Wire loads (Cw) are estimates for the routes between the blocks until the top level is drawn.} -200 -280 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=VDDA}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=VDDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p3 lab=VSS}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=VTARGET}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=TRIM0}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -400 -40 0 0 {name=p9 lab=TRIM3}
C {devices/ipin.sym} -400 -20 0 0 {name=p10 lab=TRIM4}
C {devices/ipin.sym} -400 0 0 0 {name=p11 lab=TRIM5_N}
C {devices/ipin.sym} -400 20 0 0 {name=p12 lab=CMP_EN}
C {devices/ipin.sym} -400 40 0 0 {name=p13 lab=CMP_CLK}
C {devices/opin.sym} -400 60 0 0 {name=p14 lab=CMP_OUT}
C {ibaref_core.sym} 400 0 0 0 {name=xcore}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 300 20 0 0 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 300 40 0 0 {name=l3 lab=trim0_core}
C {devices/lab_pin.sym} 300 60 0 0 {name=l4 lab=trim1_core}
C {devices/lab_pin.sym} 300 80 0 0 {name=l5 lab=trim2_core}
C {devices/lab_pin.sym} 300 100 0 0 {name=l6 lab=trim3_core}
C {devices/lab_pin.sym} 300 120 0 0 {name=l7 lab=trim4_core}
C {devices/lab_pin.sym} 300 140 0 0 {name=l8 lab=trim5_n_core}
C {devices/lab_pin.sym} 300 160 0 0 {name=l9 lab=VREF}
C {ibaref_comparator.sym} 900 0 0 0 {name=xcmp}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l10 lab=VDDD}
C {devices/lab_pin.sym} 900 100 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l12 lab=VREF}
C {devices/lab_pin.sym} 780 -20 0 0 {name=l13 lab=VTARGET}
C {devices/lab_pin.sym} 780 20 0 0 {name=l14 lab=cmp_clk_int}
C {devices/lab_pin.sym} 780 40 0 0 {name=l15 lab=cmp_en_int}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l16 lab=cmp_out_int}
C {sky130_stdcells/buf_1.sym} 0 40 0 0 {name=xdrv_trim0 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 40 0 0 {name=l17 lab=TRIM0}
C {devices/lab_pin.sym} 40 40 0 1 {name=l18 lab=trim0_core}
C {sky130_stdcells/buf_1.sym} 0 100 0 0 {name=xdrv_trim1 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 100 0 0 {name=l19 lab=TRIM1}
C {devices/lab_pin.sym} 40 100 0 1 {name=l20 lab=trim1_core}
C {sky130_stdcells/buf_1.sym} 0 160 0 0 {name=xdrv_trim2 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 160 0 0 {name=l21 lab=TRIM2}
C {devices/lab_pin.sym} 40 160 0 1 {name=l22 lab=trim2_core}
C {sky130_stdcells/buf_1.sym} 0 220 0 0 {name=xdrv_trim3 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 220 0 0 {name=l23 lab=TRIM3}
C {devices/lab_pin.sym} 40 220 0 1 {name=l24 lab=trim3_core}
C {sky130_stdcells/buf_1.sym} 0 280 0 0 {name=xdrv_trim4 VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 280 0 0 {name=l25 lab=TRIM4}
C {devices/lab_pin.sym} 40 280 0 1 {name=l26 lab=trim4_core}
C {sky130_stdcells/buf_1.sym} 0 340 0 0 {name=xdrv_trim5_n VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 340 0 0 {name=l27 lab=TRIM5_N}
C {devices/lab_pin.sym} 40 340 0 1 {name=l28 lab=trim5_n_core}
C {sky130_stdcells/buf_1.sym} 0 400 0 0 {name=xdrv_cmp_en VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 400 0 0 {name=l29 lab=CMP_EN}
C {devices/lab_pin.sym} 40 400 0 1 {name=l30 lab=cmp_en_int}
C {sky130_stdcells/buf_1.sym} 0 460 0 0 {name=xdrv_cmp_clk VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 460 0 0 {name=l31 lab=CMP_CLK}
C {devices/lab_pin.sym} 40 460 0 1 {name=l32 lab=cmp_clk_int}
C {sky130_stdcells/buf_1.sym} 1200 0 0 0 {name=xbuf_cmp_out VGND=VSS VNB=VSS VPB=VDDD VPWR=VDDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l33 lab=cmp_out_int}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l34 lab=CMP_OUT}
T {buf_1 drivers: the core's inputs are gates and weak pull-downs, the comparator's a few fF} -60 530 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=Cw_vref m=1 value=50f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 600 370 0 0 {name=l35 lab=VREF}
C {devices/lab_pin.sym} 600 430 0 0 {name=l36 lab=VSS}
C {devices/capa.sym} 660 400 0 0 {name=Cw_vtarget m=1 value=50f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 660 370 0 0 {name=l37 lab=VTARGET}
C {devices/lab_pin.sym} 660 430 0 0 {name=l38 lab=VSS}
C {devices/capa.sym} 720 400 0 0 {name=Cw_trim0 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 720 370 0 0 {name=l39 lab=trim0_core}
C {devices/lab_pin.sym} 720 430 0 0 {name=l40 lab=VSS}
C {devices/capa.sym} 780 400 0 0 {name=Cw_trim1 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 780 370 0 0 {name=l41 lab=trim1_core}
C {devices/lab_pin.sym} 780 430 0 0 {name=l42 lab=VSS}
C {devices/capa.sym} 840 400 0 0 {name=Cw_trim2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 840 370 0 0 {name=l43 lab=trim2_core}
C {devices/lab_pin.sym} 840 430 0 0 {name=l44 lab=VSS}
C {devices/capa.sym} 900 400 0 0 {name=Cw_trim3 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 370 0 0 {name=l45 lab=trim3_core}
C {devices/lab_pin.sym} 900 430 0 0 {name=l46 lab=VSS}
C {devices/capa.sym} 960 400 0 0 {name=Cw_trim4 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 960 370 0 0 {name=l47 lab=trim4_core}
C {devices/lab_pin.sym} 960 430 0 0 {name=l48 lab=VSS}
C {devices/capa.sym} 1020 400 0 0 {name=Cw_trim5_n m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l49 lab=trim5_n_core}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l50 lab=VSS}
T {Cw: wire-load estimates, removed once the top level is drawn} 600 460 0 0 0.2 0.2 {}
