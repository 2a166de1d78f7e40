v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/tg_schematic.py, not edited by hand} 50 -60 0 0 0.3 0.3 {}
C {devices/iopin.sym} 50 50 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 50 80 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 50 110 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 50 140 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 50 170 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 50 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 300 0 0 {name=M1 W=48 L=0.5 nf=6 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 280 300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 320 330 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 320 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=M2 W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 330 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 580 300 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 620 270 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 620 300 0 1 {name=l8 lab=vdd}
T {S1, native NMOS and LVT PMOS, about 48 ohm at vcm at every corner. Sized by the tracking HD3 and HD5} 300 150 0 0 0.2 0.2 {}
T {through 100 ohm onto Cs with the input common mode at vcm and vcm +/- 0.1 V (switch design run).} 300 180 0 0 0.2 0.2 {}
