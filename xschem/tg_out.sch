v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 320 180 370 180 {}
N 320 180 320 340 {}
N 320 340 320 500 {}
N 320 500 370 500 {}
N 250 340 320 340 {}
N 430 180 480 180 {}
N 480 180 480 340 {}
N 480 340 480 500 {}
N 430 500 480 500 {}
N 480 340 550 340 {}
N 400 110 400 140 {}
N 340 110 400 110 {}
N 400 540 400 570 {}
N 340 570 400 570 {}
N 400 180 400 360 {}
N 400 420 400 500 {}
C {devices/iopin.sym} 250 340 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 550 340 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 340 570 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 340 110 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 120 40 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 120 70 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 520 3 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 1 0 {name=M2 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 360 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 420 0 1 {name=l8 lab=vss}
T {S4, output short} 250 -20 0 0 0.4 0.4 {}
T {shorts the outputs in track, where the ota has no feedback; a few kohm against the ota output resistance, sized so that the channel charges of the two devices cancel at vcm} 250 20 0 0 0.2 0.2 {}
T {LVT, L 0.35 and W 2: channel charge of the NMOS at vcm} 560 140 0 0 0.2 0.2 {}
T {LVT, least size for a few kohm} 560 500 0 0 0.2 0.2 {}
