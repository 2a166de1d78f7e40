* t&h in hold around ota

* supplies and references
vsupply vdd 0 {vdd}
vground vss 0 0
vcm_drive vcm_source 0 {vdd/2}
rcm vcm_source vcm 1k
ccm vcm 0 10p

* hold phase held static
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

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

* s2 closed, s1 open with its input at vcm
xs2p outp sp p2 p2b vdd vss tg_fb
xs2n outn sn p2 p2b vdd vss tg_fb
xs1p vinp sp p1 p1b vdd vss tg_in
xs1n vinn sn p1 p1b vdd vss tg_in
rinp vcm vinp 100
rinn vcm vinn 100

* next stage: 1 pF per side through its sampling switch, reset switch open
xnsp outp nextp p2 p2b vdd vss tg_cm
xnsn outn nextn p2 p2b vdd vss tg_cm
xcnp vcm nextp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xcnn vcm nextn sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
xrnp nextp vcm p1 p1b vdd vss tg_cm
xrnn nextn vcm p1 p1b vdd vss tg_cm

* wire loads, with the mim bottom plate and the open s3 across x and out
cwsp sp 0 60f
cwsn sn 0 60f
cwnp nextp 0 60f
cwnn nextn 0 60f
cwop outp 0 40f
cwon outn 0 40f
cwxp xp 0 10f
cwxn xn 0 10f
cs3p xp outp 5f
cs3n xn outn 5f
cs3xp xp 0 15f
cs3xn xn 0 15f
cs3op outp 0 15f
cs3on outn 0 15f

* dc paths, open at the frequencies measured
* x sits at vcm + xshift, and a servo on x sets the output difference to vod
.param xshift=0 vod=0
bxp xdcp 0 v = v(vcm) + xshift - 0.01*(vod - v(outp) + v(outn))
bxn xdcn 0 v = v(vcm) + xshift + 0.01*(vod - v(outp) + v(outn))
lxp xdcp xp 1G
lxn xdcn xn 1G
bservo cmfbdc 0 v = max(0, min(v(vdd), v(xdut.vbcm) + 10*((v(outp)+v(outn))/2 - v(vcm))))
lservo cmfbdc cmfb 1G

* start the operating point near the hold state, because the servos alone do not always converge
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(xp)={vdd/2} v(xn)={vdd/2}
