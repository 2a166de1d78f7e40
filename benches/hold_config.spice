* t&h in hold around ota

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcm_drive vcm_source 0 {vdd/2}
rcm vcm_source vcm 1k
ccm vcm 0 10p

* phases held static, hold unless track=1
.param track=0
vp1 p1 0 {track*vdd}
vp1b p1b 0 {(1-track)*vdd}
vp1a p1a 0 {track*vdd}
vp1ab p1ab 0 {(1-track)*vdd}
vp2 p2 0 {(1-track)*vdd}
vp2b p2b 0 {track*vdd}

* bias at the code picked at 27 C
.include trim_code.spice
xbias trim[3] trim[2] trim[1] trim[0] ibias_test vbn vbp vcn vcp vdd vss bias

* x+ drives inn and x- drives inp
xdut xn xp outp_ota outn_ota cmfb vcm p1 p1b p2 p2b vbn vbp vcn vcp vdd vss ota

* output split for the loop probes
vmp outp_ota outp 0
vmn outn_ota outn 0

* sampling capacitors, top plate on x
xcsp xp sp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcsn xn sn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1

* s2 in hold, s1 and s3 in track, the input at vcm
xs2p outp sp p2 p2b vdd vss tg_fb
xs2n outn sn p2 p2b vdd vss tg_fb
xs1p vinp sp p1 p1b vdd vss tg_in
xs1n vinn sn p1 p1b vdd vss tg_in
rinp vcm vinp 100
rinn vcm vinn 100
xs3p xp vcm p1a p1ab vdd vss tg_rst
xs3n xn vcm p1a p1ab vdd vss tg_rst
xs4 outp outn p1 p1b vdd vss tg_out

* differential noise-bandwidth load of the t&h outputs, as in spice/comtrah.spice
xcdp outp outn sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1
xcdn outn outp sky130_fd_pr__cap_mim_m3_1 W=10.5 L=10.5 MF=1

* next stage: 1 pF per side through its sampling switch, reset switch open
xnsp outp nextp p2 p2b vdd vss tg_cm
xnsn outn nextn p2 p2b vdd vss tg_cm
xcnp vcm nextp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcnn vcm nextn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xrnp nextp vcm p1 p1b vdd vss tg_cm
xrnn nextn vcm p1 p1b vdd vss tg_cm

* wire loads, with the mim bottom plate
cwsp sp 0 60f
cwsn sn 0 60f
cwnp nextp 0 60f
cwnn nextn 0 60f
cwop outp 0 40f
cwon outn 0 40f
cwxp xp 0 10f
cwxn xn 0 10f

* dc paths, open at the frequencies measured
* x sits at vcm + xshift, and a servo on x sets the output difference to vod
.param xshift=0 vod=0
bxp xdcp 0 v = v(vcm) + xshift - 0.01*(vod - v(outp) + v(outn))
bxn xdcn 0 v = v(vcm) + xshift + 0.01*(vod - v(outp) + v(outn))
* in track the switches set x, so the servo lets go
rxp xdcp xservop {1 + track*1e15}
rxn xdcn xservon {1 + track*1e15}
lxp xservop xp 1G
lxn xservon xn 1G
bservo cmfbdc 0 v = max(0, min(v(vdd), v(xdut.vbcm) + 10*((v(outp)+v(outn))/2 - v(vcm))))
lservo cmfbdc cmfb 1G

* start the operating point near the hold state, because the servos alone do not always converge
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2}
