v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/ota_schematic.py from xschem/ota_sizes.py, not edited by hand} 40 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 40 70 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 100 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 130 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=cmfb}
C {devices/ipin.sym} 40 190 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} 40 220 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} 40 250 0 0 {name=p8 lab=p1b}
C {devices/ipin.sym} 40 280 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} 40 310 0 0 {name=p10 lab=p2b}
C {devices/ipin.sym} 40 340 0 0 {name=p11 lab=vbn}
C {devices/ipin.sym} 40 370 0 0 {name=p12 lab=vbp}
C {devices/ipin.sym} 40 400 0 0 {name=p13 lab=vcn}
C {devices/ipin.sym} 40 430 0 0 {name=p14 lab=vcp}
C {devices/iopin.sym} 40 460 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} 40 490 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M0 W=320 L=0.5 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=tgate}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=vss}
T {Vdsat 0.08: 50 mV left at ss_cold with x at vcm - 0.1 V} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 200 0 0 {name=M1 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 170 0 1 {name=l5 lab=foldn}
C {devices/lab_pin.sym} 800 200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 840 230 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 840 200 0 1 {name=l8 lab=vss}
T {gm/Id 17, 4.4 mS, W for the tail headroom} 870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=M2 W=120 L=0.5 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l9 lab=foldp}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l12 lab=vss}
T {gm/Id 17, 4.4 mS, W for the tail headroom} 1290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 200 0 0 {name=M3 W=180 L=0.35 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l15 lab=foldp}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l16 lab=vdd}
T {fold source 0.6 mA, 30x the vbp replica, L 0.35 for the fold-node pole} 1710 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 200 0 0 {name=M4 W=180 L=0.35 nf=18 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l19 lab=foldn}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l20 lab=vdd}
T {fold source 0.6 mA, 30x the vbp replica, L 0.35 for the fold-node pole} 2130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=M5 W=87.5 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l21 lab=foldp}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l22 lab=gpp}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l23 lab=outp}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l24 lab=vdd}
T {gm/Id 8, fold-node pole 2.4 GHz} 2550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=M6 W=87.5 L=0.35 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 490 0 1 {name=l25 lab=foldn}
C {devices/lab_pin.sym} 380 520 0 0 {name=l26 lab=gpn}
C {devices/lab_pin.sym} 420 550 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 420 520 0 1 {name=l28 lab=vdd}
T {gm/Id 8, fold-node pole 2.4 GHz} 450 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 520 0 0 {name=M7 W=52.5 L=0.15 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 490 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 800 520 0 0 {name=l30 lab=gnp}
C {devices/lab_pin.sym} 840 550 0 1 {name=l31 lab=sinkp}
C {devices/lab_pin.sym} 840 520 0 1 {name=l32 lab=vss}
T {gm/Id 15, low Vgs keeps boost_n off its ceiling} 870 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 520 0 0 {name=M8 W=52.5 L=0.15 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l33 lab=outn}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l34 lab=gnn}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l35 lab=sinkn}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l36 lab=vss}
T {gm/Id 15, low Vgs keeps boost_n off its ceiling} 1290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 520 0 0 {name=M9 W=124 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l37 lab=sinkp}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l38 lab=cmfb}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l40 lab=vss}
T {0.33 mA at gm/Id 15, so a current error moves the gate to vbcm little} 1710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 520 0 0 {name=M10 W=124 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l41 lab=sinkn}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l42 lab=cmfb}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2100 520 0 1 {name=l44 lab=vss}
T {0.33 mA at gm/Id 15, so a current error moves the gate to vbcm little} 2130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 520 0 0 {name=M20 W=40 L=0.35 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 490 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 2480 520 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l47 lab=tsource}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l48 lab=vdd}
T {a quarter of the tail in fold-source fingers, so the sinks carry a PMOS difference} 2550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 840 0 0 {name=M21 W=37.5 L=0.35 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 810 0 1 {name=l49 lab=tsource}
C {devices/lab_pin.sym} 380 840 0 0 {name=l50 lab=vcp}
C {devices/lab_pin.sym} 420 870 0 1 {name=l51 lab=tgate}
C {devices/lab_pin.sym} 420 840 0 1 {name=l52 lab=vdd}
T {holds tsource near the fold level} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 840 0 0 {name=M12 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 810 0 1 {name=l53 lab=tgate}
C {devices/lab_pin.sym} 800 840 0 0 {name=l54 lab=inp}
C {devices/lab_pin.sym} 840 870 0 1 {name=l55 lab=rtail}
C {devices/lab_pin.sym} 840 840 0 1 {name=l56 lab=vss}
T {half an input device on each input, so rtail sits at the tail level in hold too} 870 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 840 0 0 {name=M13 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l57 lab=tgate}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l58 lab=inn}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l59 lab=rtail}
C {devices/lab_pin.sym} 1260 840 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1660 840 0 0 {name=M14 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l61 lab=rtail}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l62 lab=tgate}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1680 840 0 1 {name=l64 lab=vss}
T {a quarter of the tail. The loop sets tgate for its current at the tail's own Vds} 1710 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 840 0 0 {name=M11 W=90 L=0.35 nf=9 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l66 lab=vbp}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l67 lab=rfold}
C {devices/lab_pin.sym} 2100 840 0 1 {name=l68 lab=vdd}
T {vbcm replica: half a fold source, in its fingers} 2130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 840 0 0 {name=M22 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 810 0 1 {name=l69 lab=rfold}
C {devices/lab_pin.sym} 2480 840 0 0 {name=l70 lab=inp}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l71 lab=rcopy}
C {devices/lab_pin.sym} 2520 840 0 1 {name=l72 lab=vss}
T {as M12 and M13, so rcopy sits at the tail level} 2550 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1160 0 0 {name=M23 W=30 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l73 lab=rfold}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l74 lab=inn}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l75 lab=rcopy}
C {devices/lab_pin.sym} 420 1160 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1160 0 0 {name=M24 W=80 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l77 lab=rcopy}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l78 lab=tgate}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 840 1160 0 1 {name=l80 lab=vss}
T {as M14: a quarter of the tail taken from the replica, so M20 cancels} 870 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1160 0 0 {name=M15 W=25 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l81 lab=rfold}
C {devices/lab_pin.sym} 1220 1160 0 0 {name=l82 lab=gpp}
C {devices/lab_pin.sym} 1260 1190 0 1 {name=l83 lab=vbcm}
C {devices/lab_pin.sym} 1260 1160 0 1 {name=l84 lab=vdd}
T {cascodes on the booster outputs hold rfold and rsink at the fold and sink levels} 1290 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 1160 0 0 {name=M16 W=25 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 1130 0 1 {name=l85 lab=rfold}
C {devices/lab_pin.sym} 1640 1160 0 0 {name=l86 lab=gpn}
C {devices/lab_pin.sym} 1680 1190 0 1 {name=l87 lab=vbcm}
C {devices/lab_pin.sym} 1680 1160 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1160 0 0 {name=M17 W=15 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 1130 0 1 {name=l89 lab=vbcm}
C {devices/lab_pin.sym} 2060 1160 0 0 {name=l90 lab=gnp}
C {devices/lab_pin.sym} 2100 1190 0 1 {name=l91 lab=rsink}
C {devices/lab_pin.sym} 2100 1160 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1160 0 0 {name=M18 W=15 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 1130 0 1 {name=l93 lab=vbcm}
C {devices/lab_pin.sym} 2480 1160 0 0 {name=l94 lab=gnn}
C {devices/lab_pin.sym} 2520 1190 0 1 {name=l95 lab=rsink}
C {devices/lab_pin.sym} 2520 1160 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=M19 W=62 L=0.5 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l97 lab=rsink}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l98 lab=vbcm}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l100 lab=vss}
T {half a sink, so vbcm is the sink gate that the ota needs} 450 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1480 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1450 0 1 {name=l101 lab=vbcm}
C {devices/lab_pin.sym} 820 1510 0 1 {name=l102 lab=vss}
T {1 pF against the cmfb refresh kick} 870 1420 0 0 0.2 0.2 {}
C {boost_n.sym} 1240 1480 0 0 {name=xbn}
C {devices/lab_pin.sym} 1160 1380 0 0 {name=l103 lab=sinkn}
C {devices/lab_pin.sym} 1160 1400 0 0 {name=l104 lab=sinkp}
C {devices/lab_pin.sym} 1160 1420 0 0 {name=l105 lab=gnp}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l106 lab=gnn}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l107 lab=vbn}
C {devices/lab_pin.sym} 1160 1480 0 0 {name=l108 lab=vbp}
C {devices/lab_pin.sym} 1160 1500 0 0 {name=l109 lab=vcn}
C {devices/lab_pin.sym} 1160 1520 0 0 {name=l110 lab=vcp}
C {devices/lab_pin.sym} 1160 1540 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l112 lab=vss}
T {senses the sinks, drives the NMOS cascodes} 1290 1420 0 0 0.2 0.2 {}
C {boost_p.sym} 1660 1480 0 0 {name=xbp}
C {devices/lab_pin.sym} 1580 1380 0 0 {name=l113 lab=foldn}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l114 lab=foldp}
C {devices/lab_pin.sym} 1580 1420 0 0 {name=l115 lab=gpp}
C {devices/lab_pin.sym} 1580 1440 0 0 {name=l116 lab=gpn}
C {devices/lab_pin.sym} 1580 1460 0 0 {name=l117 lab=vbn}
C {devices/lab_pin.sym} 1580 1480 0 0 {name=l118 lab=vbp}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l119 lab=vcn}
C {devices/lab_pin.sym} 1580 1520 0 0 {name=l120 lab=vcp}
C {devices/lab_pin.sym} 1580 1540 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l122 lab=vss}
T {senses the fold nodes, drives the PMOS cascodes} 1710 1420 0 0 0.2 0.2 {}
C {cmfb.sym} 2080 1480 0 0 {name=xcm}
C {devices/lab_pin.sym} 2000 1380 0 0 {name=l123 lab=outp}
C {devices/lab_pin.sym} 2000 1400 0 0 {name=l124 lab=outn}
C {devices/lab_pin.sym} 2000 1420 0 0 {name=l125 lab=cmfb}
C {devices/lab_pin.sym} 2000 1440 0 0 {name=l126 lab=vcm}
C {devices/lab_pin.sym} 2000 1460 0 0 {name=l127 lab=vbcm}
C {devices/lab_pin.sym} 2000 1480 0 0 {name=l128 lab=p1}
C {devices/lab_pin.sym} 2000 1500 0 0 {name=l129 lab=p1b}
C {devices/lab_pin.sym} 2000 1520 0 0 {name=l130 lab=p2}
C {devices/lab_pin.sym} 2000 1540 0 0 {name=l131 lab=p2b}
C {devices/lab_pin.sym} 2000 1560 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 2000 1580 0 0 {name=l133 lab=vss}
