* comtrah track-and-hold, hand-written above the leaf cells

* input to node s coupling of each S1, an estimate until S1 is drawn
.param s1_coupling=5f

.subckt comtrah vinp vinn voutp voutn clk vcm trim[3] trim[2] trim[1] trim[0] ibias_test
+ p1 p1b p2 p2b p2a p2ab vdd vss

xclkgen clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss clkgen

xbias trim[3] trim[2] trim[1] trim[0] ibias_test vbn vbp vcn vcp vdd vss bias

* x+ drives the inverting input, so S2 closes a negative loop in hold
xota xn xp voutp voutn cmfb vcm p1 p1b p2 p2b vbn vbp vcn vcp vdd vss ota

* p side
xs1p vinp sp p1 p1b vdd vss tg_in
xcsp xp sp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xs2p voutp sp p2 p2b vdd vss tg_fb
xs3p xp vcm p1a p1ab vdd vss tg_rst

* n side
xs1n vinn sn p1 p1b vdd vss tg_in
xcsn xn sn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xs2n voutn sn p2 p2b vdd vss tg_fb
xs3n xn vcm p1a p1ab vdd vss tg_rst

* outputs shorted in track, where x is held at vcm and the ota has no feedback
xso voutp voutn p1 p1b vdd vss tg_out

* differential load that narrows the noise bandwidth of the hold loop: two mim capacitors
* of 10.5 um square, about 0.22 pF each, turned opposite ways so that each output carries one
* bottom plate
xcdp voutp voutn sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xcdn voutn voutp sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* wire loads
* bottom plate: metal 3 plate of 22.5 um square (6.3 fF area, 3.7 fF fringe) and 20 um of route to S1 and S2
csp sp vss 12f
csn sn vss 12f
* summing node: 30 um of metal 4 from the top plate to the ota gate and S3
cxp xp vss 3f
cxn xn vss 3f
* S1 drain and source straps, 23 metal 1 finger pairs of 8 um side by side, about 0.03 fF/um
* across each gap, are the path by which the input reaches s in hold
cs1p vinp sp {s1_coupling}
cs1n vinn sn {s1_coupling}
* 50 um of metal 3 from the pad side to S1
cvinp vinp vss 5f
cvinn vinn vss 5f
* 100 um of metal 3 from the ota to S2, S3 and the outputs
cvoutp voutp vss 10f
cvoutn voutn vss 10f

* clock lines, metal 2 at about 85 aF/um: 300 um for p1 and p2, 150 um for p1a, 100 um for p2a and clk
cp1 p1 vss 25f
cp1b p1b vss 25f
cp2 p2 vss 25f
cp2b p2b vss 25f
cp1a p1a vss 15f
cp1ab p1ab vss 15f
cp2a p2a vss 10f
cp2ab p2ab vss 10f
cclk clk vss 10f

* 200 um for vcm, 100 um for each bias line, trim bit and the test pin
cvcm vcm vss 20f
cvbn vbn vss 10f
cvbp vbp vss 10f
cvcn vcn vss 10f
cvcp vcp vss 10f
ctrim3 trim[3] vss 10f
ctrim2 trim[2] vss 10f
ctrim1 trim[1] vss 10f
ctrim0 trim[0] vss 10f
cibias_test ibias_test vss 10f

* cmfb is routed inside ota only, so it gets no load here

.ends comtrah
