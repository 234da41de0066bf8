v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CLK dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=OUT dir=out}
T {@symname} -60 -10 0 0 0.25 0.25 {}
T {@name} 20 -105 0 0 0.2 0.2 {}
T {VDDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 60 0 0 0.2 0.2 {}
T {INP} -95 -48 0 0 0.2 0.2 {}
T {INN} -95 -28 0 0 0.2 0.2 {}
T {CLK} -95 12 0 0 0.2 0.2 {}
T {EN} -95 32 0 0 0.2 0.2 {}
T {OUT} 70 -8 0 0 0.2 0.2 {}
