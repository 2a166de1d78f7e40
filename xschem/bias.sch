v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 240 70 300 70 {}
N 300 70 360 70 {}
N 300 70 300 150 {}
N 300 150 400 150 {}
N 400 100 400 150 {}
N 400 150 400 300 {}
N 240 330 300 330 {}
N 300 330 360 330 {}
N 300 220 300 330 {}
N 200 220 300 220 {}
N 200 100 200 220 {}
N 200 220 200 300 {}
N 200 360 200 400 {}
N 0 100 0 200 {}
N 0 200 0 300 {}
N -160 200 0 200 {}
N 40 70 100 70 {}
N 100 70 100 220 {}
N 100 220 100 330 {}
N 40 330 100 330 {}
N 100 220 150 220 {}
N 150 220 200 220 {}
N 0 360 0 400 {}
N -200 130 -200 170 {}
N -200 230 -200 270 {}
N -100 0 0 0 {}
N 0 0 200 0 {}
N 200 0 400 0 {}
N 400 0 1300 0 {}
N 1300 0 1600 0 {}
N 1600 0 2200 0 {}
N 2200 0 2500 0 {}
N 2500 0 2900 0 {}
N 2900 0 3200 0 {}
N 0 0 0 40 {}
N 200 0 200 40 {}
N 400 0 400 40 {}
N 1300 0 1300 40 {}
N 1600 0 1600 40 {}
N 2200 0 2200 40 {}
N 2500 0 2500 40 {}
N 2900 0 2900 40 {}
N 3200 0 3200 40 {}
N 400 360 400 420 {}
N 360 450 380 450 {}
N 360 530 380 530 {}
N 400 480 400 500 {}
N 360 610 380 610 {}
N 400 560 400 580 {}
N 360 690 380 690 {}
N 400 640 400 660 {}
N 360 770 380 770 {}
N 400 720 400 730 {}
N 400 730 400 740 {}
N 360 850 380 850 {}
N 400 800 400 820 {}
N 360 930 380 930 {}
N 400 880 400 900 {}
N 360 1010 380 1010 {}
N 400 960 400 980 {}
N 360 1090 380 1090 {}
N 400 1040 400 1060 {}
N 360 1170 380 1170 {}
N 400 1120 400 1140 {}
N 360 1250 380 1250 {}
N 400 1200 400 1220 {}
N 360 1330 380 1330 {}
N 400 1280 400 1300 {}
N 360 1410 380 1410 {}
N 400 1360 400 1370 {}
N 400 1370 400 1380 {}
N 360 1490 380 1490 {}
N 400 1440 400 1460 {}
N 360 1570 380 1570 {}
N 400 1520 400 1540 {}
N 360 1650 380 1650 {}
N 400 1600 400 1620 {}
N 360 1730 380 1730 {}
N 400 1680 400 1690 {}
N 400 1690 400 1700 {}
N 360 1810 380 1810 {}
N 400 1760 400 1780 {}
N 360 1890 380 1890 {}
N 400 1840 400 1850 {}
N 400 1850 400 1860 {}
N 360 450 360 530 {}
N 360 530 360 610 {}
N 360 610 360 690 {}
N 360 690 360 770 {}
N 360 770 360 850 {}
N 360 850 360 930 {}
N 360 930 360 1010 {}
N 360 1010 360 1090 {}
N 360 1090 360 1170 {}
N 360 1170 360 1250 {}
N 360 1250 360 1330 {}
N 360 1330 360 1410 {}
N 360 1410 360 1490 {}
N 360 1490 360 1570 {}
N 360 1570 360 1650 {}
N 360 1650 360 1730 {}
N 360 1730 360 1810 {}
N 360 1810 360 1890 {}
N 400 1920 400 1990 {}
N 400 1990 700 1990 {}
N 400 730 700 730 {}
N 700 730 700 1020 {}
N 700 1080 700 1370 {}
N 660 1050 700 1050 {}
N 740 1050 800 1050 {}
N 400 1370 700 1370 {}
N 700 1370 700 1500 {}
N 700 1560 700 1690 {}
N 660 1530 700 1530 {}
N 740 1530 800 1530 {}
N 400 1690 700 1690 {}
N 700 1690 700 1740 {}
N 700 1800 700 1850 {}
N 660 1770 700 1770 {}
N 740 1770 800 1770 {}
N 400 1850 700 1850 {}
N 700 1850 700 1880 {}
N 660 1910 700 1910 {}
N 740 1910 800 1910 {}
N 700 1940 700 1990 {}
N 1300 540 1600 540 {}
N 1600 540 1900 540 {}
N 1900 540 2200 540 {}
N 2200 540 2500 540 {}
N 2500 540 2620 540 {}
N 2620 540 2900 540 {}
N 2900 540 3200 540 {}
N 3200 540 3260 540 {}
N 1300 480 1300 540 {}
N 1600 480 1600 540 {}
N 1900 480 1900 540 {}
N 2200 480 2200 540 {}
N 2500 480 2500 540 {}
N 2620 480 2620 540 {}
N 2900 480 2900 540 {}
N 3200 480 3200 540 {}
N 1300 100 1300 200 {}
N 1300 200 1300 300 {}
N 1300 360 1300 420 {}
N 1600 100 1600 200 {}
N 1600 200 1600 380 {}
N 1600 380 1600 420 {}
N 1540 450 1560 450 {}
N 1540 380 1540 450 {}
N 1540 380 1600 380 {}
N 1900 200 1900 300 {}
N 1900 360 1900 420 {}
N 2200 100 2200 200 {}
N 2200 200 2200 250 {}
N 2200 250 2200 300 {}
N 2200 200 2260 200 {}
N 2140 330 2160 330 {}
N 2140 250 2140 330 {}
N 2140 250 2200 250 {}
N 2200 360 2200 420 {}
N 2140 450 2180 450 {}
N 2500 100 2500 200 {}
N 2500 200 2500 300 {}
N 2500 200 2620 200 {}
N 2620 200 2680 200 {}
N 2620 200 2620 380 {}
N 2620 380 2620 420 {}
N 2540 380 2540 450 {}
N 2540 380 2620 380 {}
N 2500 360 2500 420 {}
N 2900 100 2900 160 {}
N 2840 70 2880 70 {}
N 2900 220 2900 250 {}
N 2900 250 2900 280 {}
N 2900 280 2900 300 {}
N 2840 190 2860 190 {}
N 2840 190 2840 250 {}
N 2840 250 2900 250 {}
N 2900 280 2960 280 {}
N 2900 360 2900 420 {}
N 3200 100 3200 160 {}
N 3200 220 3200 250 {}
N 3200 250 3200 280 {}
N 3200 280 3200 300 {}
N 3240 70 3300 70 {}
N 3300 70 3300 250 {}
N 3200 250 3300 250 {}
N 3140 280 3200 280 {}
N 3200 360 3200 420 {}
N 400 70 440 70 {}
N 160 70 200 70 {}
N -40 70 0 70 {}
N 1300 70 1340 70 {}
N 1600 70 1640 70 {}
N 2200 70 2240 70 {}
N 2500 70 2540 70 {}
N 2900 190 2940 190 {}
N 3160 70 3200 70 {}
N 3200 190 3240 190 {}
N 160 330 200 330 {}
N 400 330 440 330 {}
N -40 330 0 330 {}
N -240 200 -200 200 {}
N 1300 330 1340 330 {}
N 1300 450 1340 450 {}
N 1600 450 1640 450 {}
N 1900 330 1940 330 {}
N 1900 450 1940 450 {}
N 2200 330 2240 330 {}
N 2500 330 2540 330 {}
N 2460 450 2500 450 {}
N 2900 330 2940 330 {}
N 2900 450 2940 450 {}
N 3200 330 3240 330 {}
N 3200 450 3240 450 {}
C {devices/ipin.sym} 800 1050 0 1 {name=p1 lab=trim[3]}
C {devices/ipin.sym} 800 1530 0 1 {name=p2 lab=trim[2]}
C {devices/ipin.sym} 800 1770 0 1 {name=p3 lab=trim[1]}
C {devices/ipin.sym} 800 1910 0 1 {name=p4 lab=trim[0]}
C {devices/iopin.sym} 1900 200 3 0 {name=p5 lab=ibias_test}
C {devices/opin.sym} 2680 200 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} 3140 280 0 1 {name=p7 lab=vbp}
C {devices/opin.sym} 2260 200 0 0 {name=p8 lab=vcn}
C {devices/opin.sym} 2960 280 0 0 {name=p9 lab=vcp}
C {devices/iopin.sym} -100 0 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} 3260 540 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 330 0 1 {name=M1 W=8 L=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 380 330 0 0 {name=M2 W=32 L=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 70 0 0 {name=M3 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 70 0 1 {name=M4 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 450 0 0 {name=RF0 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 530 0 0 {name=RF1 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 610 0 0 {name=RF2 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 690 0 0 {name=RF3 L=30.48 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 770 0 0 {name=RT3_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 850 0 0 {name=RT3_1 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 930 0 0 {name=RT3_2 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1010 0 0 {name=RT3_3 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1090 0 0 {name=RT3_4 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1170 0 0 {name=RT3_5 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1250 0 0 {name=RT3_6 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1330 0 0 {name=RT3_7 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1410 0 0 {name=RT2_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1490 0 0 {name=RT2_1 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1570 0 0 {name=RT2_2 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1650 0 0 {name=RT2_3 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1730 0 0 {name=RT1_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1810 0 0 {name=RT1_1 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_5p73.sym} 400 1890 0 0 {name=RT0_0 L=2.6 model=res_high_po_5p73 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1050 0 1 {name=MS3 W=32 L=0.15 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1530 0 1 {name=MS2 W=60 L=0.15 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1770 0 1 {name=MS1 W=120 L=0.15 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1910 0 1 {name=MS0 W=240 L=0.15 nf=48 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 20 70 0 1 {name=MSP W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 20 330 0 1 {name=MSN W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -180 200 0 1 {name=MSK W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 70 0 0 {name=M5 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1280 450 0 0 {name=MNR W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1280 330 0 0 {name=MNRC W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 70 0 0 {name=M6 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1580 450 0 0 {name=MND W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1880 450 0 0 {name=MT W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1880 330 0 0 {name=MTC W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 70 0 0 {name=M9 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2180 330 0 0 {name=MRCN W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_1p41.sym} 2200 450 0 0 {name=RCN L=53.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 70 0 0 {name=M7 W=48 L=6 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2480 330 0 0 {name=MRNC W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2520 450 0 1 {name=MRN W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 450 0 0 {name=CBN model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 450 0 0 {name=MK2 W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2880 330 0 0 {name=MK2C W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2880 190 0 0 {name=MRCP W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 70 0 0 {name=RCP L=52.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 3180 450 0 0 {name=MK1 W=40 L=4 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 3180 330 0 0 {name=MK1C W=20 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3180 190 0 0 {name=MRPC W=5 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3220 70 0 1 {name=MRP W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 200 400 0 1 {name=l12 lab=vss}
C {devices/lab_wire.sym} 300 150 0 0 {name=l13 lab=pg}
C {devices/lab_wire.sym} 150 220 0 0 {name=l14 lab=ng}
C {devices/lab_pin.sym} 0 400 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -200 130 0 1 {name=l16 lab=pg}
C {devices/lab_pin.sym} -200 270 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 360 450 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 400 1990 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 660 1050 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 660 1770 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 660 1910 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 1600 200 0 0 {name=l26 lab=nbc}
C {devices/lab_pin.sym} 2140 450 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2840 70 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1260 70 0 0 {name=l29 lab=pg}
C {devices/lab_pin.sym} 1560 70 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 2160 70 0 0 {name=l31 lab=pg}
C {devices/lab_pin.sym} 2460 70 0 0 {name=l32 lab=pg}
C {devices/lab_pin.sym} 1260 330 0 0 {name=l33 lab=nbc}
C {devices/lab_pin.sym} 1260 450 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 1860 330 0 0 {name=l35 lab=nbc}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l36 lab=nb}
C {devices/lab_pin.sym} 2460 330 0 0 {name=l37 lab=vcn}
C {devices/lab_pin.sym} 2860 330 0 0 {name=l38 lab=nbc}
C {devices/lab_pin.sym} 2860 450 0 0 {name=l39 lab=nb}
C {devices/lab_pin.sym} 3160 190 0 0 {name=l40 lab=vcp}
C {devices/lab_pin.sym} 3160 330 0 0 {name=l41 lab=nbc}
C {devices/lab_pin.sym} 3160 450 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 440 70 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 160 70 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} -40 70 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1340 70 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1640 70 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2240 70 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 2540 70 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 2940 190 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 3160 70 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 3240 190 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 160 330 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 440 330 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -40 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} -240 200 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1640 450 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1940 330 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1940 450 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2240 330 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2540 330 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2460 450 0 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 2940 330 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 2940 450 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 3240 330 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 3240 450 0 1 {name=l68 lab=vss}
T {bias generator: constant-gm reference with its start-up, rb trimmed in 4 bits, and the replicas that set the ota bias lines} -420 -180 0 0 0.4 0.4 {}
T {start-up
MSP: nA once ng is up
MSN: pulls st low while ng is off
MSK: kicks pg low at power-up} -420 440 0 0 0.25 0.25 {}
T {constant-gm core, K = 4
M1: long and wide for 1.5 to 2 % untrimmed sigma
M2: K = 4
M3: lvt keeps Vds on M2 at 20 uA
M4: matches M3} 520 40 0 0 0.25 0.25 {}
T {rb: fixed part and a binary trim of 8, 4, 2 and 1 units
RF0 to RF3: fixed part of rb, code 8 gives 20 uA at tt
RT: trim unit 215 ohm, top step under 7 %
MS0 to MS3: ron under 2 % of its segment at ss_cold} 860 440 0 0 0.25 0.25 {}
T {wide-swing nmos reference
M5: lvt copy of M3, 20 uA,
L 6 for matching
MNR: reference current,
trimmed to 20 uA
MNRC: keeps MNR out
of triode} 1240 580 0 0 0.2 0.2 {}
T {nbc for the cascodes
M6: as M5
MND: 1/5 of MNR W/L} 1540 580 0 0 0.2 0.2 {}
T {test copy
MT: same as MNR, differs
by mismatch only
MTC: same as MNRC,
pin 0.3 to 1.5 V} 1840 580 0 0 0.2 0.2 {}
T {cascode gate vcn, replica
source at 0.25 V by RCN
M9: as M5
MRCN: replica of the ota
nmos cascodes
RCN: 12.5 k, 0.25 V at 20 uA} 2140 580 0 0 0.2 0.2 {}
T {nmos source replica, drain
near 0.25 V under a
cascode at vcn
M7: as M5
MRNC: same as MRCN
MRN: replica of the ota
nmos sources
CBN: 1 pF against the
cmfb refresh kick} 2440 580 0 0 0.2 0.2 {}
T {cascode gate vcp, replica
source held below vdd by RCP
MRCP: replica of the ota
lvt pmos cascodes
RCP: 12.3 k, 0.245 V at 20 uA.
Set 5 mV under 0.25 V so
that vcp holds 30 mV at
ff_hot, where the reference
runs 17 % high
MK2, MK2C: copies of MNR
and MNRC, 20 uA} 2840 580 0 0 0.2 0.2 {}
T {pmos source replica, drain
near vdd - 0.25 V under a
cascode at vcp
MRP: replica of the ota
pmos sources
MRPC: same as MRCP
MK1, MK1C: copies of MNR
and MNRC, 20 uA} 3140 580 0 0 0.2 0.2 {}
