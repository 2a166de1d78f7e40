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
C {devices/ipin.sym} 40 160 0 0 {name=p5 lab=vbn}
C {devices/ipin.sym} 40 190 0 0 {name=p6 lab=vbp}
C {devices/ipin.sym} 40 220 0 0 {name=p7 lab=vcn}
C {devices/ipin.sym} 40 250 0 0 {name=p8 lab=vcp}
C {devices/iopin.sym} 40 280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 40 310 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M0 W=30.6 L=0.35 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=vdd}
T {about 120 uA, 28 uA of it returns through the CMFB pair} 450 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 200 0 0 {name=M1 W=60 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 170 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 800 200 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 840 230 0 1 {name=l7 lab=foldn}
C {devices/lab_pin.sym} 840 200 0 1 {name=l8 lab=tail}
T {wide for gm, so the unity-gain frequency clears the closed-loop bandwidth with the extracted gate wiring} 870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 200 0 0 {name=M2 W=60 L=0.35 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l11 lab=foldp}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=M3 W=13.2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l13 lab=foldp}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l14 lab=vbn}
C {devices/lab_pin.sym} 1680 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1680 200 0 1 {name=l16 lab=vss}
T {66 uA: half the pair and the 20 uA output branch} 1710 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=M4 W=13.2 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 170 0 1 {name=l17 lab=foldn}
C {devices/lab_pin.sym} 2060 200 0 0 {name=l18 lab=vbn}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 2100 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l22 lab=vcn}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l23 lab=foldp}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l24 lab=vss}
T {main cascode density} 2550 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 520 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 490 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 380 520 0 0 {name=l26 lab=vcn}
C {devices/lab_pin.sym} 420 550 0 1 {name=l27 lab=foldn}
C {devices/lab_pin.sym} 420 520 0 1 {name=l28 lab=vss}
T {main cascode density} 450 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 520 0 0 {name=M7 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 490 0 1 {name=l29 lab=topp}
C {devices/lab_pin.sym} 800 520 0 0 {name=l30 lab=vcp}
C {devices/lab_pin.sym} 840 550 0 1 {name=l31 lab=outp}
C {devices/lab_pin.sym} 840 520 0 1 {name=l32 lab=vdd}
T {half the main cascode density: 40 mV more Vsd above} 870 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 520 0 0 {name=M8 W=10 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l33 lab=topn}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l34 lab=vcp}
C {devices/lab_pin.sym} 1260 550 0 1 {name=l35 lab=outn}
C {devices/lab_pin.sym} 1260 520 0 1 {name=l36 lab=vdd}
T {half the main cascode density: 40 mV more Vsd above} 1290 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 520 0 0 {name=M9 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 490 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1640 520 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 1680 550 0 1 {name=l39 lab=topp}
C {devices/lab_pin.sym} 1680 520 0 1 {name=l40 lab=vdd}
T {20 uA} 1710 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 520 0 0 {name=M10 W=6 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2060 520 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l43 lab=topn}
C {devices/lab_pin.sym} 2100 520 0 1 {name=l44 lab=vdd}
T {20 uA} 2130 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 520 0 0 {name=M11 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2520 490 0 1 {name=l45 lab=cta}
C {devices/lab_pin.sym} 2480 520 0 0 {name=l46 lab=vbn}
C {devices/lab_pin.sym} 2520 550 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2520 520 0 1 {name=l48 lab=vss}
T {28 uA, range for the mismatch of the booster and its bias lines} 2550 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M12 W=6 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 810 0 1 {name=l49 lab=ctb}
C {devices/lab_pin.sym} 380 840 0 0 {name=l50 lab=vbn}
C {devices/lab_pin.sym} 420 870 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 840 0 1 {name=l52 lab=vss}
T {28 uA} 450 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 840 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 810 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 800 840 0 0 {name=l54 lab=outp}
C {devices/lab_pin.sym} 840 870 0 1 {name=l55 lab=cta}
C {devices/lab_pin.sym} 840 840 0 1 {name=l56 lab=vss}
T {CMFB current taken from the input tail, no mirror pole} 870 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 840 0 0 {name=M14 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1220 840 0 0 {name=l58 lab=vcn}
C {devices/lab_pin.sym} 1260 870 0 1 {name=l59 lab=cta}
C {devices/lab_pin.sym} 1260 840 0 1 {name=l60 lab=vss}
T {reference side, std Vt for drain room at ff_hot} 1290 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 840 0 0 {name=M15 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1680 810 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1640 840 0 0 {name=l62 lab=outn}
C {devices/lab_pin.sym} 1680 870 0 1 {name=l63 lab=ctb}
C {devices/lab_pin.sym} 1680 840 0 1 {name=l64 lab=vss}
T {std Vt for drain room at ff_hot} 1710 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 840 0 0 {name=M16 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2060 840 0 0 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 2100 870 0 1 {name=l67 lab=ctb}
C {devices/lab_pin.sym} 2100 840 0 1 {name=l68 lab=vss}
T {reference side} 2130 780 0 0 0.2 0.2 {}
