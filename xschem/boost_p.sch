v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 100 220 100 {}
N 220 100 980 100 {}
N 980 100 1610 100 {}
N 1610 100 2070 100 {}
N 220 100 220 130 {}
N 980 100 980 130 {}
N 1610 100 1610 130 {}
N 2070 100 2070 130 {}
N 100 620 220 620 {}
N 220 620 600 620 {}
N 600 620 980 620 {}
N 220 570 220 620 {}
N 600 570 600 620 {}
N 980 570 980 620 {}
N 600 480 600 510 {}
N 460 450 460 480 {}
N 460 480 600 480 {}
N 600 480 740 480 {}
N 740 450 740 480 {}
N 360 420 420 420 {}
N 780 420 840 420 {}
N 220 190 220 225 {}
N 220 225 220 260 {}
N 460 225 460 390 {}
N 220 225 460 225 {}
N 220 320 220 355 {}
N 220 355 220 390 {}
N 100 355 220 355 {}
N 220 450 220 480 {}
N 220 480 220 510 {}
N 980 190 980 225 {}
N 980 225 980 260 {}
N 740 225 740 390 {}
N 740 225 980 225 {}
N 980 320 980 355 {}
N 980 355 980 390 {}
N 980 355 1100 355 {}
N 980 450 980 480 {}
N 980 480 980 510 {}
N 1520 260 1610 260 {}
N 1610 260 1700 260 {}
N 1520 290 1610 290 {}
N 1610 290 1700 290 {}
N 1610 190 1610 225 {}
N 1610 225 1610 260 {}
N 1610 260 1610 290 {}
N 1980 260 2070 260 {}
N 2070 260 2160 260 {}
N 1980 290 2070 290 {}
N 2070 290 2160 290 {}
N 2070 190 2070 225 {}
N 2070 225 2070 260 {}
N 2070 260 2070 290 {}
N 1520 320 1520 450 {}
N 1520 450 1750 450 {}
N 1750 450 1980 450 {}
N 1980 320 1980 450 {}
N 1700 320 1700 380 {}
N 2160 320 2160 380 {}
N 940 160 980 160 {}
N 220 160 260 160 {}
N 940 290 980 290 {}
N 220 290 260 290 {}
N 1610 160 1650 160 {}
N 2070 160 2110 160 {}
N 600 540 640 540 {}
N 460 420 500 420 {}
N 700 420 740 420 {}
N 940 420 980 420 {}
N 220 420 260 420 {}
N 940 540 980 540 {}
N 220 540 260 540 {}
C {devices/ipin.sym} 360 420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 840 420 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1100 355 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 100 355 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} 60 -230 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 60 -200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 60 -170 0 0 {name=p7 lab=vcn}
C {devices/ipin.sym} 60 -140 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} 100 100 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 100 620 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 580 540 0 0 {name=M0 W=19 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 420 0 0 {name=M1 W=18 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 420 0 1 {name=M2 W=18 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 1 {name=M3 W=18 L=0.35 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=M4 W=18 L=0.35 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 290 0 1 {name=M5 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 290 0 0 {name=M6 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 1 {name=M7 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M8 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 1 {name=M9 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1590 160 0 0 {name=M11 W=9 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2050 160 0 0 {name=M12 W=9 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 290 0 0 {name=M13 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 290 0 1 {name=M14 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 290 0 0 {name=M15 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 290 0 1 {name=M16 W=8 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 600 480 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 225 0 0 {name=l12 lab=foldn}
C {devices/lab_pin.sym} 220 480 0 1 {name=l13 lab=botn}
C {devices/lab_pin.sym} 980 225 0 1 {name=l14 lab=foldp}
C {devices/lab_pin.sym} 980 480 0 0 {name=l15 lab=botp}
C {devices/lab_pin.sym} 1610 225 0 1 {name=l16 lab=cta}
C {devices/lab_pin.sym} 2070 225 0 1 {name=l17 lab=ctb}
C {devices/lab_wire.sym} 1750 450 0 0 {name=l18 lab=tail}
C {devices/lab_pin.sym} 1700 380 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2160 380 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 560 540 0 0 {name=l21 lab=vbn}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 180 540 0 0 {name=l23 lab=vbn}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l24 lab=vcn}
C {devices/lab_pin.sym} 180 420 0 0 {name=l25 lab=vcn}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l26 lab=vcp}
C {devices/lab_pin.sym} 180 290 0 0 {name=l27 lab=vcp}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 180 160 0 0 {name=l29 lab=vbp}
C {devices/lab_pin.sym} 1570 160 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 2030 160 0 0 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 1480 290 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 1740 290 0 1 {name=l33 lab=vcp}
C {devices/lab_pin.sym} 1940 290 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 2200 290 0 1 {name=l35 lab=vcp}
C {devices/lab_pin.sym} 940 160 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 260 160 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 940 290 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 260 290 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1650 160 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2110 160 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 640 540 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 500 420 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 700 420 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 940 420 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 260 420 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 940 540 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 260 540 0 1 {name=l48 lab=vss}
T {gain booster of the PMOS cascodes: senses the fold nodes, drives their gates, with its own common-mode feedback pairs} 100 -60 0 0 0.35 0.35 {}
T {M0: about 110 uA, 32 uA of it from the CMFB pairs} 300 700 0 0 0.2 0.2 {}
T {M1, M2: wide for gm, so the unity-gain frequency clears the closed-loop bandwidth with the extracted gate wiring} 300 660 0 0 0.2 0.2 {}
T {M3, M4: 60 uA, half the pair and
the 20 uA output branch} 1100 140 0 0 0.2 0.2 {}
T {M5, M6: half the main cascode density,
40 mV more Vsd above} 1100 260 0 0 0.2 0.2 {}
T {M7, M8: main cascode density} 1100 400 0 0 0.2 0.2 {}
T {M9, M10: 20 uA} 1100 520 0 0 0.2 0.2 {}
T {M11, M12: 32 uA, range for the mismatch of the booster and its bias lines} 1480 20 0 0 0.2 0.2 {}
T {M13, M15: CMFB current fed to the input tail, no mirror pole.
LVT: the gate sits near 0.6 V at ss_cold} 1480 520 0 0 0.2 0.2 {}
T {M14, M16: reference side} 1480 590 0 0 0.2 0.2 {}
