* flat ota as an extraction writes it: fingers apart, one booster drain on its source terminal
.subckt ota inp inn outp outn cmfb vdd vss
X0 outp gnp sinkp vss sky130_fd_pr__nfet_01v8 w=52.5 l=0.15
X1 sinkp cmfb vss vss sky130_fd_pr__nfet_01v8 w=31 l=0.5
X2 vss cmfb sinkp vss sky130_fd_pr__nfet_01v8 w=31 l=0.5
X3 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=62 l=0.5
X4 xbn_foldp xbn_vcn gnp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X5 gnn xbn_vcn xbn_foldn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X6 xbn_tail gnp xbn_cta vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
C0 gnp vss 1.5f
.ends
