v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=PB}
C {devices/iopin.sym} -300 60 0 0 {name=p4 lab=NG}
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=NM}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP4
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {MP4: mirror diode, W=16 L=8.
Wide so PB stays near
VDDA - 0.9 V and M1 keeps
VDS above 0.4 V at ss, 1.4 V} -120 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP5
W=16
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l7 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {MP5: 1:1 copy into NG} 340 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W=48
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {M1: turns NM = VGS2 - VGS3 into
the branch current. W=48 L=8 sets
about 5 nA at tt, 27 C with NM
near 0.3 V} -120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=M3
W=48
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l13 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l15 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {M3: NV diode, same size as M1 so
its drain sits at VGS(HV) like M7.
Wide to hold the HV device far
below moderate inversion} 420 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 60 0 0 {name=M2
W=4
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 sig_type=std_logic lab=NM}
C {devices/lab_pin.sym} 280 60 0 0 {name=l18 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 320 90 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {M2: HV, W=4 L=16. Same W/L as the
first cut, so the branch current and the
upper-root margin stay, but the longer
channel bows VGS2 less over 0 to 70 C} 420 40 0 0 0.2 0.2 {}
