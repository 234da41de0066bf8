v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 240 80 240 {}
L 4 -80 -20 -80 240 {}
L 4 80 -20 80 240 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PB dir=in}
L 4 -100 40 -80 40 {}
T {PB} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=NM dir=in}
L 4 -100 60 -80 60 {}
T {NM} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=X dir=inout}
L 4 -100 80 -80 80 {}
T {X} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM0 dir=in}
L 4 -100 100 -80 100 {}
T {TRIM0} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM1 dir=in}
L 4 -100 120 -80 120 {}
T {TRIM1} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM2 dir=in}
L 4 -100 140 -80 140 {}
T {TRIM2} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM3 dir=in}
L 4 -100 160 -80 160 {}
T {TRIM3} -75 154 0 0 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=TRIM4 dir=in}
L 4 -100 180 -80 180 {}
T {TRIM4} -75 174 0 0 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=TRIM5_N dir=in}
L 4 -100 200 -80 200 {}
T {TRIM5_N} -75 194 0 0 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=VREF dir=out}
L 4 -100 220 -80 220 {}
T {VREF} -75 214 0 0 0.15 0.15 {}
T {@symname} -70 -45 0 0 0.2 0.2 {}
T {@name} -70 245 0 0 0.2 0.2 {}
