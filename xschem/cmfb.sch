v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/ota_schematic.py from xschem/ota_sizes.py, not edited by hand} 40 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 40 70 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} 40 100 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=vbcm}
C {devices/ipin.sym} 40 190 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} 40 220 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} 40 250 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} 40 280 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} 40 310 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 340 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 1 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 400 230 0 1 {name=l2 lab=outp}
T {Cc 200 fF} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 200 0 0 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l4 lab=outn}
T {Cc 200 fF} 870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 200 0 0 {name=C3 model=cap_mim_m3_1 W=6.85 L=6.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 170 0 1 {name=l5 lab=tp}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l6 lab=bp}
T {Cs,cm 100 fF, a third of the CM error goes each cycle, so 16 warm-up cycles settle at every corner} 1290 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 200 0 0 {name=C4 model=cap_mim_m3_1 W=6.85 L=6.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1660 170 0 1 {name=l7 lab=tn}
C {devices/lab_pin.sym} 1660 230 0 1 {name=l8 lab=bn}
T {Cs,cm 100 fF} 1710 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 200 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l9 lab=bp}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l12 lab=vss}
T {charge share in track} 2130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=M1p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l13 lab=bp}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l15 lab=outp}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l16 lab=vdd}
T {least size, some kohm against 100 fF is enough} 2550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 520 0 0 {name=M2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 490 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 380 520 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 420 550 0 1 {name=l19 lab=cmfb}
C {devices/lab_pin.sym} 420 520 0 1 {name=l20 lab=vss}
T {least size: its channel charge lands on cmfb} 450 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 520 0 0 {name=M2p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 490 0 1 {name=l21 lab=tp}
C {devices/lab_pin.sym} 800 520 0 0 {name=l22 lab=p1b}
C {devices/lab_pin.sym} 840 550 0 1 {name=l23 lab=cmfb}
C {devices/lab_pin.sym} 840 520 0 1 {name=l24 lab=vdd}
T {least size, some kohm against 100 fF is enough} 870 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 520 0 0 {name=M3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l25 lab=bn}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l26 lab=p1}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l27 lab=outn}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l28 lab=vss}
T {least size: its channel charge lands on cmfb} 1290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 520 0 0 {name=M3p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l29 lab=bn}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l30 lab=p1b}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l32 lab=vdd}
T {least size, some kohm against 100 fF is enough} 1710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 520 0 0 {name=M4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l33 lab=tn}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l35 lab=cmfb}
C {devices/lab_pin.sym} 2100 520 0 1 {name=l36 lab=vss}
T {least size: its channel charge lands on cmfb} 2130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 520 0 0 {name=M4p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 490 0 1 {name=l37 lab=tn}
C {devices/lab_pin.sym} 2480 520 0 0 {name=l38 lab=p1b}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l39 lab=cmfb}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l40 lab=vdd}
T {least size, some kohm against 100 fF is enough} 2550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 840 0 0 {name=M5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 810 0 1 {name=l41 lab=bp}
C {devices/lab_pin.sym} 380 840 0 0 {name=l42 lab=p2}
C {devices/lab_pin.sym} 420 870 0 1 {name=l43 lab=vcm}
C {devices/lab_pin.sym} 420 840 0 1 {name=l44 lab=vss}
T {refresh in hold} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 840 0 0 {name=M5p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 810 0 1 {name=l45 lab=bp}
C {devices/lab_pin.sym} 800 840 0 0 {name=l46 lab=p2b}
C {devices/lab_pin.sym} 840 870 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 840 840 0 1 {name=l48 lab=vdd}
T {least size, some kohm against 100 fF is enough} 870 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 840 0 0 {name=M6n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l49 lab=tp}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l51 lab=vbcm}
C {devices/lab_pin.sym} 1260 840 0 1 {name=l52 lab=vss}
T {least size: its channel charge lands on cmfb} 1290 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 840 0 0 {name=M6p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l53 lab=tp}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l54 lab=p2b}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l55 lab=vbcm}
C {devices/lab_pin.sym} 1680 840 0 1 {name=l56 lab=vdd}
T {least size, some kohm against 100 fF is enough} 1710 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 840 0 0 {name=M7n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l57 lab=bn}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l58 lab=p2}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 2100 840 0 1 {name=l60 lab=vss}
T {least size: its channel charge lands on cmfb} 2130 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 840 0 0 {name=M7p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 810 0 1 {name=l61 lab=bn}
C {devices/lab_pin.sym} 2480 840 0 0 {name=l62 lab=p2b}
C {devices/lab_pin.sym} 2520 870 0 1 {name=l63 lab=vcm}
C {devices/lab_pin.sym} 2520 840 0 1 {name=l64 lab=vdd}
T {least size, some kohm against 100 fF is enough} 2550 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1160 0 0 {name=M8n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l65 lab=tn}
C {devices/lab_pin.sym} 380 1160 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 420 1190 0 1 {name=l67 lab=vbcm}
C {devices/lab_pin.sym} 420 1160 0 1 {name=l68 lab=vss}
T {least size: its channel charge lands on cmfb} 450 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1160 0 0 {name=M8p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l69 lab=tn}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l71 lab=vbcm}
C {devices/lab_pin.sym} 840 1160 0 1 {name=l72 lab=vdd}
T {least size, some kohm against 100 fF is enough} 870 1100 0 0 0.2 0.2 {}
