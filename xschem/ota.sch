v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 1320 840 0 1 {name=p1 lab=inp}
C {devices/ipin.sym} 680 840 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -100 490 0 1 {name=p3 lab=outp}
C {devices/opin.sym} 2000 490 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -1300 0 0 1 {name=p5 lab=cmfb}
C {devices/ipin.sym} -1300 30 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -1300 60 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -1300 90 0 0 {name=p8 lab=p1b}
C {devices/ipin.sym} -1300 120 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} -1300 150 0 0 {name=p10 lab=p2b}
C {devices/ipin.sym} -1300 180 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} -1300 210 0 0 {name=p12 lab=vbp}
C {devices/ipin.sym} -1300 240 0 0 {name=p13 lab=vcn}
C {devices/ipin.sym} -1300 270 0 0 {name=p14 lab=vcp}
C {devices/iopin.sym} -1300 300 0 1 {name=p15 lab=vdd}
C {devices/iopin.sym} -1300 330 0 1 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 980 0 0 {name=M0 W=480 L=0.5 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 980 0 0 {name=l1 lab=tgate}
C {devices/lab_pin.sym} 1000 980 0 1 {name=l2 lab=vss}
T {48 fingers for a low Vdsat:
53 mV left at ss_cold with x at vcm - 0.1 V} 1120 965 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 840 0 1 {name=M1 W=120 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 840 0 0 {name=M2 W=120 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 840 0 1 {name=l4 lab=vss}
T {M1, M2: gm/Id 22, 5.7 mS,
short so that x carries little (beta 0.79)} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 1 {name=M3 W=180 L=0.35 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 100 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 lab=vdd}
T {fold source 0.6 mA, 30x the vbp replica,
L 0.35 for the fold-node pole} 150 85 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M4 W=180 L=0.35 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l8 lab=vdd}
T {as M3} 1850 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 340 0 1 {name=M5 W=150 L=0.4 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 340 0 0 {name=l9 lab=vdd}
T {gm/Id 10, its gate load sets the boost_p
phase margin, L 0.4 for the Vth that keeps
its Vds at 1.71 V and 70 C} 150 330 0 1 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 340 0 0 {name=M6 W=150 L=0.4 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 340 0 0 {name=l10 lab=gpn}
C {devices/lab_pin.sym} 1720 340 0 1 {name=l11 lab=vdd}
T {as M5} 1850 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 640 0 1 {name=M7 W=52.5 L=0.15 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 640 0 1 {name=l12 lab=gnp}
C {devices/lab_pin.sym} 280 640 0 0 {name=l13 lab=vss}
T {LVT, gm/Id 19, its low Vgs
leaves the sinks their Vds} 150 625 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 640 0 0 {name=M8 W=52.5 L=0.15 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l14 lab=vss}
T {as M7} 1850 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 1 {name=M9 W=48 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 880 0 1 {name=l15 lab=cmfb}
C {devices/lab_pin.sym} 280 880 0 0 {name=l16 lab=vss}
T {0.33 mA at gm/Id 11, 3.6 mS against the pair's 5.7 mS,
wide enough for the common-mode gap in mismatch} 150 865 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 880 0 0 {name=M10 W=48 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 880 0 0 {name=l17 lab=cmfb}
C {devices/lab_pin.sym} 1720 880 0 1 {name=l18 lab=vss}
T {as M9} 1850 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 100 0 0 {name=M20 W=20 L=0.35 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 100 0 0 {name=l19 lab=vbp}
C {devices/lab_pin.sym} -780 100 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -780 30 0 1 {name=l21 lab=vdd}
T {an eighth of the tail in fold-source fingers,
so the sinks carry a PMOS difference} -650 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 240 0 0 {name=M21 W=25 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -820 240 0 0 {name=l22 lab=vcp}
C {devices/lab_pin.sym} -780 240 0 1 {name=l23 lab=vdd}
T {holds tsource near the fold level} -650 225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -980 420 0 0 {name=M12 W=30 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -1000 420 0 0 {name=l24 lab=inp}
C {devices/lab_pin.sym} -960 420 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -580 420 0 1 {name=M13 W=30 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -560 420 0 1 {name=l26 lab=inn}
C {devices/lab_pin.sym} -600 420 0 0 {name=l27 lab=vss}
T {M12, M13: a quarter input device each
at half its density, so rtail stays at the tail
level despite the pair's DIBL} -1060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -800 580 0 0 {name=M14 W=60 L=0.5 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -780 580 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -780 650 0 1 {name=l29 lab=vss}
T {an eighth of the tail. The loop sets tgate
for its current at the tail's own Vds} -650 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 100 0 0 {name=M11 W=90 L=0.35 nf=9 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l32 lab=vdd}
T {half a fold source, in its fingers} 3450 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 300 0 0 {name=M22 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2600 300 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 2640 300 0 1 {name=l34 lab=vss}
T {M22, M23: a third of an input device each,
so rcopy sits near the tail level} 2580 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2980 300 0 1 {name=M23 W=40 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3000 300 0 1 {name=l35 lab=inn}
C {devices/lab_pin.sym} 2960 300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2780 460 0 0 {name=M24 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2760 460 0 0 {name=l37 lab=tgate}
C {devices/lab_pin.sym} 2800 460 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 2800 530 0 1 {name=l39 lab=vss}
T {M24: as M14, a quarter of the tail
taken from the replica, so M20 cancels} 2580 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3140 340 0 0 {name=M15 W=37.5 L=0.4 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 340 0 0 {name=l40 lab=gpp}
C {devices/lab_pin.sym} 3160 340 0 1 {name=l41 lab=vdd}
T {M15-M18: cascodes on the booster outputs
hold rfold and rsink at the fold and sink levels} 3580 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 340 0 1 {name=M16 W=37.5 L=0.4 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 340 0 1 {name=l42 lab=gpn}
C {devices/lab_pin.sym} 3480 340 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3140 560 0 0 {name=M17 W=15 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3120 560 0 0 {name=l44 lab=gnp}
C {devices/lab_pin.sym} 3160 560 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 560 0 1 {name=M18 W=15 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 560 0 1 {name=l46 lab=gnn}
C {devices/lab_pin.sym} 3480 560 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3340 760 0 1 {name=M19 W=24 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3320 760 0 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 3320 840 0 1 {name=l49 lab=vss}
T {half a sink, so vbcm is the
sink gate that the ota needs} 3620 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 520 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 590 0 1 {name=l50 lab=vss}
T {1 pF against the
cmfb refresh kick} 3715 600 0 0 0.2 0.2 {}
C {boost_n.sym} 1400 600 2 0 {name=xbn}
C {devices/lab_pin.sym} 1480 520 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1480 540 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1480 560 0 1 {name=l53 lab=vcp}
C {devices/lab_pin.sym} 1480 580 0 1 {name=l54 lab=vcn}
C {devices/lab_pin.sym} 1480 600 0 1 {name=l55 lab=vbp}
C {devices/lab_pin.sym} 1480 620 0 1 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 1480 660 0 1 {name=l57 lab=gnp}
C {devices/lab_pin.sym} 1480 680 0 1 {name=l58 lab=sinkp}
T {senses the sinks,
drives the NMOS cascodes} 1345 445 0 0 0.2 0.2 {}
C {boost_p.sym} 600 400 0 0 {name=xbp}
C {devices/lab_pin.sym} 520 300 0 0 {name=l59 lab=foldn}
C {devices/lab_pin.sym} 520 360 0 0 {name=l60 lab=gpn}
C {devices/lab_pin.sym} 520 380 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 520 400 0 0 {name=l62 lab=vbp}
C {devices/lab_pin.sym} 520 420 0 0 {name=l63 lab=vcn}
C {devices/lab_pin.sym} 520 440 0 0 {name=l64 lab=vcp}
C {devices/lab_pin.sym} 520 460 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 520 480 0 0 {name=l66 lab=vss}
T {senses the fold nodes,
drives the PMOS cascodes} 545 520 0 0 0.2 0.2 {}
C {cmfb.sym} 2300 570 0 0 {name=xcm}
C {devices/lab_pin.sym} 2220 470 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 2220 510 0 0 {name=l68 lab=cmfb}
C {devices/lab_pin.sym} 2220 530 0 0 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l70 lab=vbcm}
C {devices/lab_pin.sym} 2220 570 0 0 {name=l71 lab=p1}
C {devices/lab_pin.sym} 2220 590 0 0 {name=l72 lab=p1b}
C {devices/lab_pin.sym} 2220 610 0 0 {name=l73 lab=p2}
C {devices/lab_pin.sym} 2220 630 0 0 {name=l74 lab=p2b}
C {devices/lab_pin.sym} 2220 650 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2220 670 0 0 {name=l76 lab=vss}
T {tail replica (flipped voltage follower)} -1060 -60 0 0 0.4 0.4 {}
T {vbcm replica} 2580 -60 0 0 0.4 0.4 {}
N 160 0 280 0 {}
N 280 0 1720 0 {}
N 280 0 280 70 {}
N 1720 0 1720 70 {}
C {devices/lab_pin.sym} 160 0 0 0 {name=l77 lab=vdd}
N 280 130 280 200 {}
N 280 200 280 310 {}
N 280 200 360 200 {}
N 360 200 440 200 {}
N 440 200 720 200 {}
N 720 200 720 810 {}
N 440 200 440 320 {}
N 440 320 520 320 {}
C {devices/lab_wire.sym} 360 200 0 0 {name=l78 lab=foldp}
N 1720 130 1720 200 {}
N 1720 200 1720 310 {}
N 1280 200 1500 200 {}
N 1500 200 1720 200 {}
N 1280 200 1280 810 {}
C {devices/lab_wire.sym} 1500 200 0 0 {name=l79 lab=foldn}
N 320 340 420 340 {}
N 420 340 520 340 {}
C {devices/lab_wire.sym} 420 340 0 0 {name=l80 lab=gpp}
N 280 370 280 490 {}
N 280 490 280 610 {}
N -100 490 280 490 {}
N 1720 370 1720 490 {}
N 1720 490 1720 610 {}
N 1720 490 2000 490 {}
N 2000 490 2220 490 {}
N 1480 640 1580 640 {}
N 1580 640 1680 640 {}
C {devices/lab_wire.sym} 1580 640 0 0 {name=l81 lab=gnn}
N 280 670 280 760 {}
N 280 760 280 850 {}
N 280 760 340 760 {}
C {devices/lab_pin.sym} 340 760 0 1 {name=l82 lab=sinkp}
N 1720 670 1720 760 {}
N 1720 760 1720 850 {}
N 1480 700 1560 700 {}
N 1560 700 1560 760 {}
N 1560 760 1640 760 {}
N 1640 760 1720 760 {}
C {devices/lab_wire.sym} 1640 760 0 0 {name=l83 lab=sinkn}
N 720 870 720 920 {}
N 1280 870 1280 920 {}
N 720 920 860 920 {}
N 860 920 1000 920 {}
N 1000 920 1280 920 {}
N 1000 920 1000 950 {}
C {devices/lab_wire.sym} 860 920 0 0 {name=l84 lab=tail}
N 160 1100 280 1100 {}
N 280 1100 1000 1100 {}
N 1000 1100 1720 1100 {}
N 280 910 280 1100 {}
N 1000 1010 1000 1100 {}
N 1720 910 1720 1100 {}
C {devices/lab_pin.sym} 160 1100 0 0 {name=l85 lab=vss}
N -780 30 -780 70 {}
N -780 130 -780 170 {}
N -780 170 -780 210 {}
N -780 170 -860 170 {}
C {devices/lab_pin.sym} -860 170 0 0 {name=l86 lab=tsource}
N -780 270 -780 330 {}
N -960 330 -870 330 {}
N -870 330 -780 330 {}
N -780 330 -600 330 {}
N -960 330 -960 390 {}
N -600 330 -600 390 {}
C {devices/lab_wire.sym} -870 330 0 0 {name=l87 lab=tgate}
N -960 450 -960 500 {}
N -600 450 -600 500 {}
N -960 500 -870 500 {}
N -870 500 -780 500 {}
N -780 500 -600 500 {}
N -780 500 -780 550 {}
C {devices/lab_wire.sym} -870 500 0 0 {name=l88 lab=rtail}
N -820 580 -1060 580 {}
N -1060 580 -1060 330 {}
N -1060 330 -960 330 {}
N -780 610 -780 650 {}
N 3320 30 3320 70 {}
N 3320 130 3320 200 {}
N 2640 200 2960 200 {}
N 2960 200 3160 200 {}
N 3160 200 3240 200 {}
N 3240 200 3320 200 {}
N 3320 200 3480 200 {}
C {devices/lab_wire.sym} 3240 200 0 0 {name=l89 lab=rfold}
N 2640 200 2640 270 {}
N 2960 200 2960 270 {}
N 2640 330 2640 380 {}
N 2960 330 2960 380 {}
N 2640 380 2720 380 {}
N 2720 380 2800 380 {}
N 2800 380 2960 380 {}
N 2800 380 2800 430 {}
C {devices/lab_wire.sym} 2720 380 0 0 {name=l90 lab=rcopy}
N 2800 490 2800 530 {}
N 3160 200 3160 310 {}
N 3480 200 3480 310 {}
N 3160 370 3160 460 {}
N 3480 370 3480 460 {}
N 3160 460 3320 460 {}
N 3320 460 3480 460 {}
N 3480 460 3600 460 {}
N 3600 460 3700 460 {}
N 3700 460 3700 490 {}
N 3700 550 3700 590 {}
C {devices/lab_wire.sym} 3320 460 0 0 {name=l91 lab=vbcm}
N 3160 460 3160 530 {}
N 3480 460 3480 530 {}
N 3160 590 3160 660 {}
N 3480 590 3480 660 {}
N 3160 660 3240 660 {}
N 3240 660 3320 660 {}
N 3320 660 3480 660 {}
N 3320 660 3320 730 {}
C {devices/lab_wire.sym} 3240 660 0 0 {name=l92 lab=rsink}
N 3360 760 3600 760 {}
N 3600 760 3600 460 {}
N 3320 790 3320 840 {}
