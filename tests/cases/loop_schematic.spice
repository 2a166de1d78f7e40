* hierarchical ota as xschem writes it, cut down to the probe devices
.subckt boost_n inp inn outp outn vdd vss
XM5 outp vcn foldp vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
XM6 outn vcn foldn vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1
XM13 tail outp cta vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
.ends
.subckt ota inp inn outp outn cmfb vdd vss
XM7 outp gnp sinkp vss sky130_fd_pr__nfet_01v8 L=0.15 W=52.5 nf=7
XM9 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=62 nf=10
XM10 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=62 nf=10
xbn sinkn sinkp gnp gnn vdd vss boost_n
.ends
