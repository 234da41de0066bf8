v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -500 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -500 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 40 0 0 {name=p3 lab=TRIM0}
C {devices/ipin.sym} -500 60 0 0 {name=p4 lab=TRIM1}
C {devices/ipin.sym} -500 80 0 0 {name=p5 lab=TRIM2}
C {devices/ipin.sym} -500 100 0 0 {name=p6 lab=TRIM3}
C {devices/ipin.sym} -500 120 0 0 {name=p7 lab=TRIM4}
C {devices/ipin.sym} -500 140 0 0 {name=p8 lab=TRIM5_N}
C {devices/opin.sym} -500 160 0 0 {name=p9 lab=VREF}
C {ibaref_startup.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=X}
C {ibaref_generator.sym} 300 0 0 0 {name=x2}
C {devices/lab_pin.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 200 20 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 200 40 0 0 {name=l8 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 200 60 0 0 {name=l9 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 200 80 0 0 {name=l10 sig_type=std_logic lab=NM}
C {ibaref_load.sym} 600 0 0 0 {name=x3}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 500 20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 40 0 0 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 500 60 0 0 {name=l14 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 500 80 0 0 {name=l15 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 500 100 0 0 {name=l16 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 500 120 0 0 {name=l17 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 500 140 0 0 {name=l18 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 500 160 0 0 {name=l19 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 500 180 0 0 {name=l20 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 500 200 0 0 {name=l21 sig_type=std_logic lab=TRIM5_N}
C {devices/lab_pin.sym} 500 220 0 0 {name=l22 sig_type=std_logic lab=VREF}
