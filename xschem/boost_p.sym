v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=inp dir=in}
L 4 -80 -100 -60 -100 {}
T {inp} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=inn dir=in}
L 4 -80 -80 -60 -80 {}
T {inn} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=outp dir=out}
L 4 -80 -60 -60 -60 {}
T {outp} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outn dir=out}
L 4 -80 -40 -60 -40 {}
T {outn} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbn dir=in}
L 4 -80 -20 -60 -20 {}
T {vbn} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbp dir=in}
L 4 -80 0 -60 0 {}
T {vbp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcn dir=in}
L 4 -80 20 -60 20 {}
T {vcn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcp dir=in}
L 4 -80 40 -60 40 {}
T {vcp} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vdd dir=inout}
L 4 -80 60 -60 60 {}
T {vdd} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
L 4 -80 80 -60 80 {}
T {vss} -55 74 0 0 0.15 0.15 {}
T {@symname} -20 90 0 0 0.2 0.2 {}
T {@name} -20 -130 0 0 0.2 0.2 {}
