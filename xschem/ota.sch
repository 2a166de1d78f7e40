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
T {vbcm buffer} 2580 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2820 100 0 1 {name=MB3 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2800 100 0 0 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2980 100 0 0 {name=MB4 W=16 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3000 100 0 1 {name=l90 lab=vdd}
T {MB3, MB4: LVT at L 8, so bdio sits within
0.18 V of vbcm at all three corners and the
gain of about 200 leaves under 1 mV of it} 3120 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 340 0 0 {name=MB1 W=40 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2760 340 0 0 {name=l91 lab=cmfb}
C {devices/lab_pin.sym} 2800 340 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3020 340 0 1 {name=MB2 W=40 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3000 340 0 0 {name=l93 lab=vss}
T {MB1, MB2: LVT for headroom under
cmfb at 0.78 V, 160 um2 each for a pair
offset of 0.43 mV sigma} 3120 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 520 0 0 {name=MB5 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2860 520 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 2900 520 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2900 600 0 1 {name=l96 lab=vss}
T {as the bias's own vbn device: enough
current to follow cmfb from the supply ramp} 2580 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 400 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 470 0 1 {name=l97 lab=vss}
T {1 pF against the
cmfb refresh kick} 3315 480 0 0 0.2 0.2 {}
N 2800 30 3000 30 {}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l98 lab=vdd}
N 2800 30 2800 70 {}
N 3000 30 3000 70 {}
N 2840 100 2900 100 {}
N 2900 100 2960 100 {}
N 2900 100 2900 200 {}
N 2800 200 2900 200 {}
C {devices/lab_wire.sym} 2850 200 0 0 {name=l99 lab=bdio}
N 2800 130 2800 200 {}
N 2800 200 2800 310 {}
N 3000 130 3000 220 {}
N 3000 220 3000 310 {}
N 3000 220 3100 220 {}
N 3100 220 3300 220 {}
N 3300 220 3300 370 {}
N 3100 220 3100 340 {}
N 3100 340 3040 340 {}
C {devices/lab_wire.sym} 3200 220 0 0 {name=l100 lab=vbcm}
N 2800 370 2800 420 {}
N 3000 370 3000 420 {}
N 2800 420 2900 420 {}
N 2900 420 3000 420 {}
N 2900 420 2900 490 {}
C {devices/lab_wire.sym} 2850 420 0 0 {name=l101 lab=btail}
N 2900 550 2900 600 {}
N 3300 430 3300 470 {}
T {booster loads} 3580 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 100 0 0 {name=MC1 W=18 L=0.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 100 0 0 {name=l102 lab=gpp}
C {devices/lab_pin.sym} 3660 100 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3840 100 0 1 {name=MC2 W=18 L=0.4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3860 100 0 1 {name=l104 lab=gpn}
C {devices/lab_pin.sym} 3820 100 0 0 {name=l105 lab=vdd}
N 3660 30 3820 30 {}
N 3660 30 3660 70 {}
N 3820 30 3820 70 {}
N 3660 70 3700 70 {}
N 3700 70 3700 130 {}
N 3700 130 3660 130 {}
N 3820 70 3780 70 {}
N 3780 70 3780 130 {}
N 3780 130 3820 130 {}
C {devices/lab_pin.sym} 3740 30 0 0 {name=l106 lab=vdd}
T {MC1, MC2: gate load on the boost_p outputs,
which holds its unity-gain frequency near 400 MHz,
below its own poles (45 degrees of margin)} 3580 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 440 0 0 {name=MC3 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3620 440 0 0 {name=l107 lab=gnp}
C {devices/lab_pin.sym} 3660 440 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3840 440 0 1 {name=MC4 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3860 440 0 1 {name=l109 lab=gnn}
C {devices/lab_pin.sym} 3820 440 0 0 {name=l110 lab=vss}
N 3660 470 3660 510 {}
N 3820 470 3820 510 {}
N 3660 510 3820 510 {}
N 3660 410 3700 410 {}
N 3700 410 3700 470 {}
N 3700 470 3660 470 {}
N 3820 410 3780 410 {}
N 3780 410 3780 470 {}
N 3780 470 3820 470 {}
C {devices/lab_pin.sym} 3740 510 0 0 {name=l111 lab=vss}
T {MC3, MC4: the same for boost_n,
near 1 GHz} 3580 540 0 0 0.2 0.2 {}
