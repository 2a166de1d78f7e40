v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -100 620 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 2300 620 0 1 {name=p2 lab=outn}
C {devices/iopin.sym} 1100 -80 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} -300 -240 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -300 -210 0 0 {name=p5 lab=vbcm}
C {devices/ipin.sym} -300 -180 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -300 -150 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} -300 -120 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -300 -90 0 0 {name=p9 lab=p2b}
C {devices/iopin.sym} -300 -60 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -30 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 310 0 0 {name=C1 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {Cc 200 fF} 975 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 310 0 1 {name=C2 model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
T {Cc 200 fF} 1225 360 0 1 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=6.85 L=6.85 MF=1 spiceprefix=X}
T {Cs,cm 100 fF: a third of the CM error
goes each cycle, so 16 warm-up
cycles settle at every corner} 415 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 1 {name=C4 model=cap_mim_m3_1 W=6.85 L=6.85 MF=1 spiceprefix=X}
T {Cs,cm 100 fF, as C3} 1785 340 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 500 0 0 {name=M1n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 500 0 0 {name=l1 lab=p1}
C {devices/lab_pin.sym} 580 500 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 500 0 1 {name=M1p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 500 0 1 {name=l3 lab=p1b}
C {devices/lab_pin.sym} 780 500 0 0 {name=l4 lab=vdd}
T {charge share in track. Least size,
some kohm against 100 fF is enough} 690 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 2 1 {name=M2n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 100 0 0 {name=l5 lab=p1}
C {devices/lab_pin.sym} 580 100 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 100 2 0 {name=M2p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 100 0 1 {name=l7 lab=p1b}
C {devices/lab_pin.sym} 780 100 0 0 {name=l8 lab=vdd}
T {least size: the NMOS
channel charge lands on cmfb} 690 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 500 0 1 {name=M3n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 500 0 1 {name=l9 lab=p1}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=M3p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l11 lab=p1b}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l12 lab=vdd}
T {as M1} 1510 550 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 100 2 0 {name=M4n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 100 0 1 {name=l13 lab=p1}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 2 1 {name=M4p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l16 lab=vdd}
T {as M2} 1510 145 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 500 0 0 {name=M5n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 500 0 0 {name=l17 lab=p2}
C {devices/lab_pin.sym} 20 500 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 500 0 1 {name=M5p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 500 0 1 {name=l19 lab=p2b}
C {devices/lab_pin.sym} 220 500 0 0 {name=l20 lab=vdd}
T {refresh in hold. Least size,
some kohm against 100 fF is enough} 130 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 2 1 {name=M6n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l21 lab=p2}
C {devices/lab_pin.sym} 20 100 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 100 2 0 {name=M6p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 100 0 1 {name=l23 lab=p2b}
C {devices/lab_pin.sym} 220 100 0 0 {name=l24 lab=vdd}
T {least size: the NMOS
channel charge lands on cmfb} 130 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 500 0 1 {name=M7n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 500 0 1 {name=l25 lab=p2}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 500 0 0 {name=M7p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 500 0 0 {name=l27 lab=p2b}
C {devices/lab_pin.sym} 1980 500 0 1 {name=l28 lab=vdd}
T {as M5} 2070 550 0 1 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 2 0 {name=M8n W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l29 lab=p2}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 100 2 1 {name=M8p W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 100 0 0 {name=l31 lab=p2b}
C {devices/lab_pin.sym} 1980 100 0 1 {name=l32 lab=vdd}
T {as M6} 2070 145 0 1 0.2 0.2 {}
N 20 70 120 70 {}
N 120 70 220 70 {}
N 20 130 120 130 {}
N 120 130 220 130 {}
N 120 130 120 200 {}
N 120 30 120 70 {}
C {devices/lab_pin.sym} 120 30 0 0 {name=l33 lab=vbcm}
N 20 470 120 470 {}
N 120 470 220 470 {}
N 20 530 120 530 {}
N 120 530 220 530 {}
N 120 400 120 470 {}
N 120 530 120 570 {}
C {devices/lab_pin.sym} 120 570 0 0 {name=l34 lab=vcm}
N 120 200 400 200 {}
N 400 200 680 200 {}
N 400 200 400 270 {}
N 400 330 400 400 {}
N 120 400 400 400 {}
N 400 400 680 400 {}
C {devices/lab_wire.sym} 260 200 0 0 {name=l35 lab=tp}
C {devices/lab_wire.sym} 260 400 0 0 {name=l36 lab=bp}
N 580 70 680 70 {}
N 680 70 780 70 {}
N 580 130 680 130 {}
N 680 130 780 130 {}
N 680 0 680 70 {}
N 680 130 680 200 {}
N 580 470 680 470 {}
N 680 470 780 470 {}
N 580 530 680 530 {}
N 680 530 780 530 {}
N 680 400 680 470 {}
N 680 530 680 620 {}
N 680 0 960 0 {}
N 960 0 1100 0 {}
N 1100 0 1240 0 {}
N 1240 0 1520 0 {}
N 1100 -80 1100 0 {}
N 960 0 960 280 {}
N 960 340 960 620 {}
N 1240 0 1240 280 {}
N 1240 340 1240 620 {}
N -100 620 680 620 {}
N 680 620 960 620 {}
N 1240 620 1520 620 {}
N 1520 620 2300 620 {}
N 1420 70 1520 70 {}
N 1520 70 1620 70 {}
N 1420 130 1520 130 {}
N 1520 130 1620 130 {}
N 1520 0 1520 70 {}
N 1520 130 1520 200 {}
N 1420 470 1520 470 {}
N 1520 470 1620 470 {}
N 1420 530 1520 530 {}
N 1520 530 1620 530 {}
N 1520 400 1520 470 {}
N 1520 530 1520 620 {}
N 1520 200 1800 200 {}
N 1800 200 2080 200 {}
N 1800 200 1800 270 {}
N 1800 330 1800 400 {}
N 1520 400 1800 400 {}
N 1800 400 2080 400 {}
C {devices/lab_wire.sym} 1940 200 0 0 {name=l37 lab=tn}
C {devices/lab_wire.sym} 1940 400 0 0 {name=l38 lab=bn}
N 1980 70 2080 70 {}
N 2080 70 2180 70 {}
N 1980 130 2080 130 {}
N 2080 130 2180 130 {}
N 2080 130 2080 200 {}
N 2080 30 2080 70 {}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l39 lab=vbcm}
N 1980 470 2080 470 {}
N 2080 470 2180 470 {}
N 1980 530 2080 530 {}
N 2080 530 2180 530 {}
N 2080 400 2080 470 {}
N 2080 530 2080 570 {}
C {devices/lab_pin.sym} 2080 570 0 1 {name=l40 lab=vcm}
