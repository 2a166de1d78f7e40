clkgen phase timing and supply current at 40 MHz, switch gates as load

.param period=25n half=12.5n edge=100p

vsupply vdd 0 {vdd}
vground vss 0 0
vcm_drive vcm 0 {vdd/2}

vclk_drive clk_source 0 pulse(0 {vdd} {half-edge/2} {edge} {edge} {half-edge} {period})
rclk clk_source clk 50

xclkgen clk p1 p1b p1a p1ab p2 p2b p2a p2ab vdd vss clkgen

* S1, S2 and S3 of both sides
xs1p vcm vcm p1 p1b vdd vss tg_in
xs1n vcm vcm p1 p1b vdd vss tg_in
xs2p vcm vcm p2 p2b vdd vss tg_fb
xs2n vcm vcm p2 p2b vdd vss tg_fb
xs3p vcm vcm p1a p1ab vdd vss tg_rst
xs3n vcm vcm p1a p1ab vdd vss tg_rst

* next stage: input and sampling switch in hold, two resets in track, per side
xnext_inp vcm vcm p2 p2b vdd vss tg_cm
xnext_inn vcm vcm p2 p2b vdd vss tg_cm
xnext_samplep vcm vcm p2a p2ab vdd vss tg_cm
xnext_samplen vcm vcm p2a p2ab vdd vss tg_cm
xnext_bottomp vcm vcm p1 p1b vdd vss tg_cm
xnext_bottomn vcm vcm p1 p1b vdd vss tg_cm
xnext_topp vcm vcm p1 p1b vdd vss tg_cm
xnext_topn vcm vcm p1 p1b vdd vss tg_cm

* cmfb, four switches on each phase, taken at the tg_cm size to keep the load on the heavy side
xcm_track1 vcm vcm p1 p1b vdd vss tg_cm
xcm_track2 vcm vcm p1 p1b vdd vss tg_cm
xcm_track3 vcm vcm p1 p1b vdd vss tg_cm
xcm_track4 vcm vcm p1 p1b vdd vss tg_cm
xcm_hold1 vcm vcm p2 p2b vdd vss tg_cm
xcm_hold2 vcm vcm p2 p2b vdd vss tg_cm
xcm_hold3 vcm vcm p2 p2b vdd vss tg_cm
xcm_hold4 vcm vcm p2 p2b vdd vss tg_cm

* clock wire loads as estimated in comtrah
cp1 p1 vss 25f
cp1b p1b vss 25f
cp2 p2 vss 25f
cp2b p2b vss 25f
cp1a p1a vss 15f
cp1ab p1ab vss 15f
cp2a p2a vss 10f
cp2ab p2ab vss 10f
cclk clk vss 10f

.tran 5p {3*period}

.control
set num_threads=1
save v(vdd) v(clk) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) v(p2a) v(p2ab) i(vsupply)
run

* second cycle: hold from 50 ns, track from 62.5 ns
let mid = v(vdd)[0]/2
meas tran clk_fall when v(clk)=$&mid fall=1 td=45n
meas tran clk_rise when v(clk)=$&mid rise=1 td=57n
meas tran p1a_fall when v(p1a)=$&mid fall=1 td=45n
meas tran p1_fall when v(p1)=$&mid fall=1 td=45n
meas tran p2_rise when v(p2)=$&mid rise=1 td=45n
meas tran p2a_rise when v(p2a)=$&mid rise=1 td=45n
meas tran p2a_fall when v(p2a)=$&mid fall=1 td=57n
meas tran p2_fall when v(p2)=$&mid fall=1 td=57n
meas tran p1a_rise when v(p1a)=$&mid rise=1 td=57n
meas tran p1_rise when v(p1)=$&mid rise=1 td=57n

* complements at the same edges
meas tran p1ab_rise when v(p1ab)=$&mid rise=1 td=45n
meas tran p1b_rise when v(p1b)=$&mid rise=1 td=45n
meas tran p2b_fall when v(p2b)=$&mid fall=1 td=45n
meas tran p2ab_fall when v(p2ab)=$&mid fall=1 td=45n
meas tran p2ab_rise when v(p2ab)=$&mid rise=1 td=57n
meas tran p2b_rise when v(p2b)=$&mid rise=1 td=57n
meas tran p1ab_fall when v(p1ab)=$&mid fall=1 td=57n
meas tran p1b_fall when v(p1b)=$&mid fall=1 td=57n

meas tran idd avg i(vsupply) from=25n to=75n

let clk_to_p1a_ns = (p1a_fall - clk_fall)*1e9
let p1a_to_p1_ns = (p1_fall - p1a_fall)*1e9
let p1_to_p2_ns = (p2_rise - p1_fall)*1e9
let p2_to_p1a_ns = (p1a_rise - p2_fall)*1e9
let clk_to_p2_ns = (p2_rise - clk_fall)*1e9
let p2a_lag_rise_ns = (p2a_rise - p2_rise)*1e9
let p2a_lead_fall_ns = (p2_fall - p2a_fall)*1e9
let p1_after_p1a_rise_ns = (p1_rise - p1a_rise)*1e9
let skews = abs(vector(8))
let skews[0] = abs(p1_fall - p1b_rise)
let skews[1] = abs(p1_rise - p1b_fall)
let skews[2] = abs(p1a_fall - p1ab_rise)
let skews[3] = abs(p1a_rise - p1ab_fall)
let skews[4] = abs(p2_rise - p2b_fall)
let skews[5] = abs(p2_fall - p2b_rise)
let skews[6] = abs(p2a_rise - p2ab_fall)
let skews[7] = abs(p2a_fall - p2ab_rise)
let skew_ps = vecmax(skews)*1e12
let idd_ua = -idd*1e6
print clk_to_p1a_ns p1a_to_p1_ns p1_to_p2_ns p2_to_p1a_ns clk_to_p2_ns
print p2a_lag_rise_ns p2a_lead_fall_ns p1_after_p1a_rise_ns
print skew_ps idd_ua
.endc

.end
