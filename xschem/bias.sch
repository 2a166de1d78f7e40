v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/bias_schematic.py, not edited by hand} 40 -80 0 0 0.3 0.3 {}
C {devices/ipin.sym} 40 40 0 0 {name=p1 lab=trim[3]}
C {devices/ipin.sym} 40 70 0 0 {name=p2 lab=trim[2]}
C {devices/ipin.sym} 40 100 0 0 {name=p3 lab=trim[1]}
C {devices/ipin.sym} 40 130 0 0 {name=p4 lab=trim[0]}
C {devices/iopin.sym} 40 160 0 0 {name=p5 lab=ibias_test}
C {devices/opin.sym} 40 190 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} 40 220 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} 40 250 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} 40 280 0 0 {name=p9 lab=vcp}
C {devices/iopin.sym} 40 310 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 340 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M1 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l1 lab=ng}
C {devices/lab_pin.sym} 280 300 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} 320 330 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=l4 lab=vss}
T {long and wide for 1.5 to 2 % untrimmed sigma} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 300 0 0 {name=M2 W=32 L=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 270 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} 540 300 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 580 330 0 1 {name=l7 lab=nr}
C {devices/lab_pin.sym} 580 300 0 1 {name=l8 lab=vss}
T {K = 4} 600 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 300 0 0 {name=M3 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 330 0 1 {name=l9 lab=pg}
C {devices/lab_pin.sym} 800 300 0 0 {name=l10 lab=pg}
C {devices/lab_pin.sym} 840 270 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 840 300 0 1 {name=l12 lab=vdd}
T {lvt keeps Vds on M2 at 20 uA} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 300 0 0 {name=M4 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l13 lab=ng}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l14 lab=pg}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l16 lab=vdd}
T {matches M3} 1120 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 300 0 0 {name=RF0 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 270 0 1 {name=l17 lab=nr}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l18 lab=rf1}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l19 lab=vss}
T {fixed part of rb, code 8 gives 20 uA at tt} 1380 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 300 0 0 {name=RF1 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 270 0 1 {name=l20 lab=rf1}
C {devices/lab_pin.sym} 1600 330 0 1 {name=l21 lab=rf2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1860 300 0 0 {name=RF2 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 270 0 1 {name=l23 lab=rf2}
C {devices/lab_pin.sym} 1860 330 0 1 {name=l24 lab=rf3}
C {devices/lab_pin.sym} 1840 300 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2120 300 0 0 {name=RF3 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l26 lab=rf3}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l27 lab=rb3}
C {devices/lab_pin.sym} 2100 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 300 0 0 {name=RT3_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 270 0 1 {name=l29 lab=rb3}
C {devices/lab_pin.sym} 2380 330 0 1 {name=l30 lab=rb3_1}
C {devices/lab_pin.sym} 2360 300 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2640 300 0 0 {name=RT3_1 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 270 0 1 {name=l32 lab=rb3_1}
C {devices/lab_pin.sym} 2640 330 0 1 {name=l33 lab=rb3_2}
C {devices/lab_pin.sym} 2620 300 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 560 0 0 {name=RT3_2 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 530 0 1 {name=l35 lab=rb3_2}
C {devices/lab_pin.sym} 300 590 0 1 {name=l36 lab=rb3_3}
C {devices/lab_pin.sym} 280 560 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 560 0 0 {name=RT3_3 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 530 0 1 {name=l38 lab=rb3_3}
C {devices/lab_pin.sym} 560 590 0 1 {name=l39 lab=rb3_4}
C {devices/lab_pin.sym} 540 560 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 560 0 0 {name=RT3_4 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 530 0 1 {name=l41 lab=rb3_4}
C {devices/lab_pin.sym} 820 590 0 1 {name=l42 lab=rb3_5}
C {devices/lab_pin.sym} 800 560 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1080 560 0 0 {name=RT3_5 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 530 0 1 {name=l44 lab=rb3_5}
C {devices/lab_pin.sym} 1080 590 0 1 {name=l45 lab=rb3_6}
C {devices/lab_pin.sym} 1060 560 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1340 560 0 0 {name=RT3_6 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l47 lab=rb3_6}
C {devices/lab_pin.sym} 1340 590 0 1 {name=l48 lab=rb3_7}
C {devices/lab_pin.sym} 1320 560 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1600 560 0 0 {name=RT3_7 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 530 0 1 {name=l50 lab=rb3_7}
C {devices/lab_pin.sym} 1600 590 0 1 {name=l51 lab=rb2}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 1860 560 0 0 {name=RT2_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1860 530 0 1 {name=l53 lab=rb2}
C {devices/lab_pin.sym} 1860 590 0 1 {name=l54 lab=rb2_1}
C {devices/lab_pin.sym} 1840 560 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2120 560 0 0 {name=RT2_1 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l56 lab=rb2_1}
C {devices/lab_pin.sym} 2120 590 0 1 {name=l57 lab=rb2_2}
C {devices/lab_pin.sym} 2100 560 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2380 560 0 0 {name=RT2_2 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2380 530 0 1 {name=l59 lab=rb2_2}
C {devices/lab_pin.sym} 2380 590 0 1 {name=l60 lab=rb2_3}
C {devices/lab_pin.sym} 2360 560 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 2640 560 0 0 {name=RT2_3 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 530 0 1 {name=l62 lab=rb2_3}
C {devices/lab_pin.sym} 2640 590 0 1 {name=l63 lab=rb1}
C {devices/lab_pin.sym} 2620 560 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 300 820 0 0 {name=RT1_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 790 0 1 {name=l65 lab=rb1}
C {devices/lab_pin.sym} 300 850 0 1 {name=l66 lab=rb1_1}
C {devices/lab_pin.sym} 280 820 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 820 0 0 {name=RT1_1 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 790 0 1 {name=l68 lab=rb1_1}
C {devices/lab_pin.sym} 560 850 0 1 {name=l69 lab=rb0}
C {devices/lab_pin.sym} 540 820 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 820 820 0 0 {name=RT0_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 790 0 1 {name=l71 lab=rb0}
C {devices/lab_pin.sym} 820 850 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 800 820 0 0 {name=l73 lab=vss}
T {trim unit 215 ohm, top step under 7 %} 860 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 820 0 0 {name=MS3 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 790 0 1 {name=l74 lab=rb3}
C {devices/lab_pin.sym} 1060 820 0 0 {name=l75 lab=trim[3]}
C {devices/lab_pin.sym} 1100 850 0 1 {name=l76 lab=rb2}
C {devices/lab_pin.sym} 1100 820 0 1 {name=l77 lab=vss}
T {ron under 2 % of its segment at ss_cold} 1120 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 820 0 0 {name=MS2 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 790 0 1 {name=l78 lab=rb2}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l79 lab=trim[2]}
C {devices/lab_pin.sym} 1360 850 0 1 {name=l80 lab=rb1}
C {devices/lab_pin.sym} 1360 820 0 1 {name=l81 lab=vss}
T {ron under 2 % of its segment at ss_cold} 1380 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 820 0 0 {name=MS1 W=120 L=0.15 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 790 0 1 {name=l82 lab=rb1}
C {devices/lab_pin.sym} 1580 820 0 0 {name=l83 lab=trim[1]}
C {devices/lab_pin.sym} 1620 850 0 1 {name=l84 lab=rb0}
C {devices/lab_pin.sym} 1620 820 0 1 {name=l85 lab=vss}
T {ron under 2 % of its segment at ss_cold} 1640 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 820 0 0 {name=MS0 W=240 L=0.15 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 790 0 1 {name=l86 lab=rb0}
C {devices/lab_pin.sym} 1840 820 0 0 {name=l87 lab=trim[0]}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1880 820 0 1 {name=l89 lab=vss}
T {ron under 2 % of its segment at ss_cold} 1900 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 820 0 0 {name=MSP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2140 850 0 1 {name=l90 lab=st}
C {devices/lab_pin.sym} 2100 820 0 0 {name=l91 lab=ng}
C {devices/lab_pin.sym} 2140 790 0 1 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 2140 820 0 1 {name=l93 lab=vdd}
T {nA once ng is up} 2160 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 820 0 0 {name=MSN W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 790 0 1 {name=l94 lab=st}
C {devices/lab_pin.sym} 2360 820 0 0 {name=l95 lab=ng}
C {devices/lab_pin.sym} 2400 850 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2400 820 0 1 {name=l97 lab=vss}
T {pulls st low while ng is off} 2420 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 820 0 0 {name=MSK W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 790 0 1 {name=l98 lab=pg}
C {devices/lab_pin.sym} 2620 820 0 0 {name=l99 lab=st}
C {devices/lab_pin.sym} 2660 850 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 2660 820 0 1 {name=l101 lab=vss}
T {kicks pg low at power-up} 2680 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1080 0 0 {name=M5 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l102 lab=nb}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l103 lab=pg}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l105 lab=vdd}
T {lvt copy of M3, 20 uA, L 6 for matching} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1080 0 0 {name=MNR W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l106 lab=nx}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l107 lab=nb}
C {devices/lab_pin.sym} 580 1110 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 580 1080 0 1 {name=l109 lab=vss}
T {reference current, trimmed to 20 uA} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1080 0 0 {name=MNRC W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 1050 0 1 {name=l110 lab=nb}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l111 lab=nbc}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l112 lab=nx}
C {devices/lab_pin.sym} 840 1080 0 1 {name=l113 lab=vss}
T {keeps MNR out of triode} 860 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1080 0 0 {name=M6 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 1110 0 1 {name=l114 lab=nbc}
C {devices/lab_pin.sym} 1060 1080 0 0 {name=l115 lab=pg}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 1100 1080 0 1 {name=l117 lab=vdd}
T {lvt copy of M3, 20 uA, L 6 for matching} 1120 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1080 0 0 {name=MND W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 1050 0 1 {name=l118 lab=nbc}
C {devices/lab_pin.sym} 1320 1080 0 0 {name=l119 lab=nbc}
C {devices/lab_pin.sym} 1360 1110 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 1360 1080 0 1 {name=l121 lab=vss}
T {1/5 of MNR W/L} 1380 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1080 0 0 {name=MT W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1050 0 1 {name=l122 lab=tx}
C {devices/lab_pin.sym} 1580 1080 0 0 {name=l123 lab=nb}
C {devices/lab_pin.sym} 1620 1110 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1620 1080 0 1 {name=l125 lab=vss}
T {same as MNR, differs by mismatch only} 1640 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 1080 0 0 {name=MTC W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 1050 0 1 {name=l126 lab=ibias_test}
C {devices/lab_pin.sym} 1840 1080 0 0 {name=l127 lab=nbc}
C {devices/lab_pin.sym} 1880 1110 0 1 {name=l128 lab=tx}
C {devices/lab_pin.sym} 1880 1080 0 1 {name=l129 lab=vss}
T {same as MNRC, pin 0.3 to 1.5 V} 1900 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 1080 0 0 {name=M9 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2140 1110 0 1 {name=l130 lab=vcn}
C {devices/lab_pin.sym} 2100 1080 0 0 {name=l131 lab=pg}
C {devices/lab_pin.sym} 2140 1050 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 2140 1080 0 1 {name=l133 lab=vdd}
T {lvt copy of M3, 20 uA, L 6 for matching} 2160 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1080 0 0 {name=MRCN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 1050 0 1 {name=l134 lab=vcn}
C {devices/lab_pin.sym} 2360 1080 0 0 {name=l135 lab=vcn}
C {devices/lab_pin.sym} 2400 1110 0 1 {name=l136 lab=cn}
C {devices/lab_pin.sym} 2400 1080 0 1 {name=l137 lab=vss}
T {replica of the ota nmos cascodes} 2420 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2640 1080 0 0 {name=RCN L=53.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1050 0 1 {name=l138 lab=cn}
C {devices/lab_pin.sym} 2640 1110 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 2620 1080 0 0 {name=l140 lab=vss}
T {12.5 k, 0.25 V at 20 uA} 2680 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1340 0 0 {name=M7 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l141 lab=vbn}
C {devices/lab_pin.sym} 280 1340 0 0 {name=l142 lab=pg}
C {devices/lab_pin.sym} 320 1310 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 320 1340 0 1 {name=l144 lab=vdd}
T {lvt copy of M3, 20 uA, L 6 for matching} 340 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 1340 0 0 {name=MRNC W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1310 0 1 {name=l145 lab=vbn}
C {devices/lab_pin.sym} 540 1340 0 0 {name=l146 lab=vcn}
C {devices/lab_pin.sym} 580 1370 0 1 {name=l147 lab=bn}
C {devices/lab_pin.sym} 580 1340 0 1 {name=l148 lab=vss}
T {same as MRCN} 600 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1340 0 0 {name=MRN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 1310 0 1 {name=l149 lab=bn}
C {devices/lab_pin.sym} 800 1340 0 0 {name=l150 lab=vbn}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 840 1340 0 1 {name=l152 lab=vss}
T {replica of the ota nmos sources} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1340 0 0 {name=CBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1310 0 1 {name=l153 lab=vbn}
C {devices/lab_pin.sym} 1080 1370 0 1 {name=l154 lab=vss}
T {1 pF against the cmfb refresh kick} 1120 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1340 0 0 {name=MK2 W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 1310 0 1 {name=l155 lab=k2}
C {devices/lab_pin.sym} 1320 1340 0 0 {name=l156 lab=nb}
C {devices/lab_pin.sym} 1360 1370 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 1360 1340 0 1 {name=l158 lab=vss}
T {copy of MNR and MNRC, 20 uA} 1380 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1340 0 0 {name=MK2C W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1310 0 1 {name=l159 lab=vcp}
C {devices/lab_pin.sym} 1580 1340 0 0 {name=l160 lab=nbc}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l161 lab=k2}
C {devices/lab_pin.sym} 1620 1340 0 1 {name=l162 lab=vss}
T {copy of MNR and MNRC, 20 uA} 1640 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1860 1340 0 0 {name=MRCP W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1880 1370 0 1 {name=l163 lab=vcp}
C {devices/lab_pin.sym} 1840 1340 0 0 {name=l164 lab=vcp}
C {devices/lab_pin.sym} 1880 1310 0 1 {name=l165 lab=cp}
C {devices/lab_pin.sym} 1880 1340 0 1 {name=l166 lab=vdd}
T {replica of the ota lvt pmos cascodes} 1900 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2120 1340 0 0 {name=RCP L=52.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2120 1310 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l168 lab=cp}
C {devices/lab_pin.sym} 2100 1340 0 0 {name=l169 lab=vss}
T {12.3 k, 0.245 V at 20 uA. Set 5 mV under 0.25 V so that vcp holds 30 mV at ff_hot, where the reference runs 17 % high.} 2160 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 1340 0 0 {name=MK1 W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2400 1310 0 1 {name=l170 lab=k1}
C {devices/lab_pin.sym} 2360 1340 0 0 {name=l171 lab=nb}
C {devices/lab_pin.sym} 2400 1370 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 2400 1340 0 1 {name=l173 lab=vss}
T {copy of MNR and MNRC, 20 uA} 2420 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1340 0 0 {name=MK1C W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2660 1310 0 1 {name=l174 lab=vbp}
C {devices/lab_pin.sym} 2620 1340 0 0 {name=l175 lab=nbc}
C {devices/lab_pin.sym} 2660 1370 0 1 {name=l176 lab=k1}
C {devices/lab_pin.sym} 2660 1340 0 1 {name=l177 lab=vss}
T {copy of MNR and MNRC, 20 uA} 2680 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=MRPC W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l178 lab=vbp}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l179 lab=vcp}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l180 lab=bp}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l181 lab=vdd}
T {same as MRCP} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1600 0 0 {name=MRP W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1630 0 1 {name=l182 lab=bp}
C {devices/lab_pin.sym} 540 1600 0 0 {name=l183 lab=vbp}
C {devices/lab_pin.sym} 580 1570 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l185 lab=vdd}
T {replica of the ota pmos sources} 600 1640 0 0 0.2 0.2 {}
