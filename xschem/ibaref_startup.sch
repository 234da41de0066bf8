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
C {devices/iopin.sym} -300 80 0 0 {name=p5 lab=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MK
W=0.42
L=16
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
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l3 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {MK, MKX: kick NG and X while KICK is low.
W=0.42 L=8 starts the loop at ss, 0 C. MK is
L=16 because MD starts KICK at VSS on every
rise: at L=8 to 10 the kick latched the loop
in its upper root at ff, 70 C, 1.8 V} -140 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MKX
W=0.42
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
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l7 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MS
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
C {devices/lab_pin.sym} 420 -230 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l11 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {MS: one mirror unit. Once the loop
conducts it lifts KICK past the kick
devices' threshold in about 0.5 ms
at ss, 0 C} 460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ML
W=2
L=0.5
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {ML: off device. Its leakage holds KICK low
against the leakage of MS while the loop is
off, and is all that flows once KICK is high} -140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MC
W=16
L=12
nf=4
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MC: MOS capacitor, 192 um2. Below its threshold
it is in depletion, so it takes this area to hold
KICK under 0.2 V against the gates of MK, MKX
and the drain of MS while VDDA ramps in 10 us} 360 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=MD
W=4
L=0.5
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
C {devices/lab_pin.sym} 20 220 0 0 {name=l21 sig_type=std_logic lab=KICK}
C {devices/lab_pin.sym} -20 250 0 0 {name=l22 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 20 280 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MD: discharges KICK to VSS while ARM is up
after each rise of VDDA, so a supply dip of
100 us is followed by a full kick. About 8 times
MA's current at W/L 8 against 1} -140 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 250 0 0 {name=CA
W=16
L=8
nf=4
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
C {devices/lab_pin.sym} 320 220 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 250 0 0 {name=l26 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 320 280 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 320 250 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {CA: PMOS capacitor, 128 um2, about 1.1 pF
in inversion. Couples each rise of VDDA onto
ARM; held in inversion by ARM near VSS} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MA
W=1
L=1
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
C {devices/lab_pin.sym} 20 420 0 0 {name=l29 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} -20 450 0 0 {name=l30 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 20 480 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {MA: diode that takes CA's coupled current,
so ARM decays after the edge and MD's current
falls as n VT CA / t: under 1 nA after 1 ms} -140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MB
W=1
L=0.5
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
C {devices/lab_pin.sym} 320 420 0 0 {name=l33 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 280 450 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 450 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {MB: off device. A fall of VDDA pulls ARM below
VSS; MB returns it to about -0.25 V during a
100 us dip, so the next rise lifts ARM past MD's
threshold} 360 500 0 0 0.2 0.2 {}
