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
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 520 3 0 {name=M1 W=48 L=0.5 nf=6 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 1 0 {name=M2 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 400 360 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 420 0 1 {name=l8 lab=vss}
T {S1, input switch} 250 -20 0 0 0.4 0.4 {}
T {sized by the tracking HD3 and HD5 through 100 ohm onto Cs, input common mode at vcm and vcm +/- 0.1 V (switch design run)} 250 20 0 0 0.2 0.2 {}
T {LVT PMOS, Wp = Wn/3 balances the tracking HD3
at the two ends of the input common-mode range.
L is the least of the device} 560 100 0 0 0.2 0.2 {}
T {native NMOS: at 1.71 V and 0 C the body effect
cuts an LVT NMOS off near mid-rail while the LVT
PMOS is still weak. Wn for about 48 ohm at vcm at
every corner. L is the least of the device} 560 500 0 0 0.2 0.2 {}
