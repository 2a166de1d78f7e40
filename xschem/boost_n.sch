v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 100 220 100 {}
N 220 100 600 100 {}
N 600 100 980 100 {}
N 220 100 220 130 {}
N 600 100 600 130 {}
N 980 100 980 130 {}
N 100 620 220 620 {}
N 220 620 980 620 {}
N 980 620 1610 620 {}
N 1610 620 2070 620 {}
N 220 570 220 620 {}
N 980 570 980 620 {}
N 1610 570 1610 620 {}
N 2070 570 2070 620 {}
N 600 190 600 230 {}
N 460 230 460 260 {}
N 460 230 600 230 {}
N 600 230 740 230 {}
N 740 230 740 260 {}
N 460 290 480 290 {}
N 480 260 480 290 {}
N 460 260 480 260 {}
N 720 290 740 290 {}
N 720 260 720 290 {}
N 720 260 740 260 {}
N 360 290 420 290 {}
N 780 290 840 290 {}
N 220 190 220 225 {}
N 220 225 220 260 {}
N 220 320 220 355 {}
N 220 355 220 390 {}
N 100 355 220 355 {}
N 220 450 220 480 {}
N 220 480 220 510 {}
N 460 320 460 480 {}
N 220 480 460 480 {}
N 980 190 980 225 {}
N 980 225 980 260 {}
N 980 320 980 355 {}
N 980 355 980 390 {}
N 980 355 1100 355 {}
N 980 450 980 480 {}
N 980 480 980 510 {}
N 740 320 740 480 {}
N 740 480 980 480 {}
N 1520 250 1520 390 {}
N 1520 250 1750 250 {}
N 1750 250 1980 250 {}
N 1980 250 1980 390 {}
N 1520 450 1610 450 {}
N 1610 450 1700 450 {}
N 1610 450 1610 480 {}
N 1610 480 1610 510 {}
N 1980 450 2070 450 {}
N 2070 450 2160 450 {}
N 2070 450 2070 480 {}
N 2070 480 2070 510 {}
N 1700 340 1700 390 {}
N 2160 340 2160 390 {}
N 600 160 640 160 {}
N 940 290 980 290 {}
N 220 290 260 290 {}
N 940 160 980 160 {}
N 220 160 260 160 {}
N 940 540 980 540 {}
N 220 540 260 540 {}
N 940 420 980 420 {}
N 220 420 260 420 {}
N 1610 540 1650 540 {}
N 2070 540 2110 540 {}
N 1520 420 1610 420 {}
N 1610 420 1700 420 {}
N 1980 420 2070 420 {}
N 2070 420 2160 420 {}
C {devices/ipin.sym} 360 290 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 840 290 0 1 {name=p2 lab=inn}
C {devices/opin.sym} 1100 355 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 100 355 0 1 {name=p4 lab=outn}
C {devices/ipin.sym} 60 -230 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 60 -200 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 60 -170 0 0 {name=p7 lab=vcn}
C {devices/ipin.sym} 60 -140 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} 100 100 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} 100 620 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 160 0 0 {name=M0 W=30.6 L=0.35 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 290 0 0 {name=M1 W=60 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 290 0 1 {name=M2 W=60 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 540 0 1 {name=M3 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 540 0 0 {name=M4 W=12 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 1 {name=M5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 290 0 1 {name=M7 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 290 0 0 {name=M8 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 1 {name=M9 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 160 0 0 {name=M10 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1590 540 0 0 {name=M11 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2050 540 0 0 {name=M12 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1500 420 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1720 420 0 1 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1960 420 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2180 420 0 1 {name=M16 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_wire.sym} 600 230 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 220 225 0 1 {name=l12 lab=topn}
C {devices/lab_pin.sym} 220 480 0 0 {name=l13 lab=foldn}
C {devices/lab_pin.sym} 980 225 0 0 {name=l14 lab=topp}
C {devices/lab_pin.sym} 980 480 0 1 {name=l15 lab=foldp}
C {devices/lab_wire.sym} 1750 250 0 0 {name=l16 lab=tail}
C {devices/lab_pin.sym} 1610 480 0 1 {name=l17 lab=cta}
C {devices/lab_pin.sym} 2070 480 0 1 {name=l18 lab=ctb}
C {devices/lab_pin.sym} 1700 340 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2160 340 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 560 160 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 180 160 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 1020 290 0 1 {name=l24 lab=vcp}
C {devices/lab_pin.sym} 180 290 0 0 {name=l25 lab=vcp}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 180 420 0 0 {name=l27 lab=vcn}
C {devices/lab_pin.sym} 1020 540 0 1 {name=l28 lab=vbn}
C {devices/lab_pin.sym} 180 540 0 0 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 1570 540 0 0 {name=l30 lab=vbn}
C {devices/lab_pin.sym} 2030 540 0 0 {name=l31 lab=vbn}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l32 lab=outp}
C {devices/lab_pin.sym} 1740 420 0 1 {name=l33 lab=vcn}
C {devices/lab_pin.sym} 1940 420 0 0 {name=l34 lab=outn}
C {devices/lab_pin.sym} 2200 420 0 1 {name=l35 lab=vcn}
C {devices/lab_pin.sym} 640 160 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 940 290 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 260 290 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 940 160 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 260 160 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 940 540 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 260 540 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 940 420 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 260 420 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1650 540 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2110 540 0 1 {name=l46 lab=vss}
C {devices/lab_wire.sym} 1610 420 0 0 {name=l47 lab=vss}
C {devices/lab_wire.sym} 2070 420 0 0 {name=l48 lab=vss}
T {gain booster of the NMOS cascodes: senses the sinks, drives their gates, with its own common-mode feedback pairs} 100 -60 0 0 0.35 0.35 {}
T {M0: about 120 uA, 28 uA of it returns through the CMFB pairs} 640 20 0 0 0.2 0.2 {}
T {M1, M2: wide for gm, so the unity-gain frequency clears the closed-loop bandwidth with the extracted gate wiring} 300 660 0 0 0.2 0.2 {}
T {M9, M10: 20 uA} 1100 140 0 0 0.2 0.2 {}
T {M7, M8: half the main cascode density,
40 mV more Vsd above} 1100 260 0 0 0.2 0.2 {}
T {M5, M6: main cascode density} 1100 400 0 0 0.2 0.2 {}
T {M3, M4: 60 uA, 6 uA under half the pair and
the 20 uA output branch, so the CMFB pairs steer
mid-range and pull the outputs back from either rail} 1100 510 0 0 0.2 0.2 {}
T {M13, M15: CMFB current taken from the input tail, no mirror pole.
Std Vt for drain room at ff_hot} 1480 130 0 0 0.2 0.2 {}
T {M14, M16: reference side} 1480 200 0 0 0.2 0.2 {}
T {M11, M12: 28 uA, range for the mismatch of the booster and its bias lines} 1480 660 0 0 0.2 0.2 {}
