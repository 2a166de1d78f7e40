.subckt next_stage outp outn vcm p1 p1b p2 p2b p2a p2ab vdd vss

* p side
xinputp outp bottomp p2 p2b vdd vss tg_cm
xcapp topp bottomp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsamplep topp vcm p2a p2ab vdd vss tg_cm
xresetbottomp bottomp vcm p1 p1b vdd vss tg_cm
xresettopp topp vcm p1 p1b vdd vss tg_cm

* n side
xinputn outn bottomn p2 p2b vdd vss tg_cm
xcapn topn bottomn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xsamplen topn vcm p2a p2ab vdd vss tg_cm
xresetbottomn bottomn vcm p1 p1b vdd vss tg_cm
xresettopn topn vcm p1 p1b vdd vss tg_cm

* wire loads
* bottom plate: metal 3 plate of 22.5 um square (6.3 fF area, 3.7 fF fringe) and 20 um of route
cbottomp bottomp vss 12f
cbottomn bottomn vss 12f
* top plate: 20 um of metal 4 route to the sampling switch
ctopp topp vss 2f
ctopn topn vss 2f

.ends next_stage
