tg_in on-resistance at vcm and vcm +/- 0.25 V, and tracking distortion at 19.06 MHz with the input common mode at vcm and vcm +/- 0.1 V

.param vcm={vdd/2} swing=0.25 probe=1m range=0.1

vsupply vdd 0 {vdd}
vground vss 0 0
ven en 0 {vdd}
venb enb 0 0

* each copy sits at its own level, with 1 mV across it
vlevel_mid amid 0 {vcm-probe/2}
vprobe_mid bmid amid {probe}
xmid amid bmid en enb vdd vss tg_in

vlevel_hi ahi 0 {vcm+swing-probe/2}
vprobe_hi bhi ahi {probe}
xhi ahi bhi en enb vdd vss tg_in

vlevel_lo alo 0 {vcm-swing-probe/2}
vprobe_lo blo alo {probe}
xlo alo blo en enb vdd vss tg_in

* tracking at -1 dBFS through 100 ohm per side onto Cs, top plates held at vcm
vtrackp trackp_source 0 sin({vcm} 0.2228 19.0625meg)
vtrackn trackn_source 0 sin({vcm} -0.2228 19.0625meg)
rtrackp trackp_source trackp 100
rtrackn trackn_source trackn 100
xtrackp trackp bottomp en enb vdd vss tg_in
xtrackn trackn bottomn en enb vdd vss tg_in
xcsp top bottomp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcsn top bottomn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* the same pair with the input common mode at each end of the port range
vlowp lowp_source 0 sin({vcm-range} 0.2228 19.0625meg)
vlown lown_source 0 sin({vcm-range} -0.2228 19.0625meg)
rlowp lowp_source lowp 100
rlown lown_source lown 100
xlowp lowp bottom_lowp en enb vdd vss tg_in
xlown lown bottom_lown en enb vdd vss tg_in
xcs_lowp top bottom_lowp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_lown top bottom_lown sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vhighp highp_source 0 sin({vcm+range} 0.2228 19.0625meg)
vhighn highn_source 0 sin({vcm+range} -0.2228 19.0625meg)
rhighp highp_source highp 100
rhighn highn_source highn 100
xhighp highp bottom_highp en enb vdd vss tg_in
xhighn highn bottom_highn en enb vdd vss tg_in
xcs_highp top bottom_highp sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcs_highn top bottom_highn sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

vtop top 0 {vcm}

.control
set num_threads=1
op
let ron_vcm_ohm = (v(bmid) - v(amid)) / abs(i(vprobe_mid))
let ron_hi_ohm = (v(bhi) - v(ahi)) / abs(i(vprobe_hi))
let ron_lo_ohm = (v(blo) - v(alo)) / abs(i(vprobe_lo))
let ron_ratio = ron_hi_ohm / ron_vcm_ohm
let ron_lo_ratio = ron_lo_ohm / ron_vcm_ohm
print ron_vcm_ohm ron_hi_ohm ron_lo_ohm ron_ratio ron_lo_ratio

* the window holds exactly four input periods, so plain projections give the harmonics
tran 10p 629.51n 419.67n 10p
linearize v(bottomp) v(bottomn) v(bottom_lowp) v(bottom_lown) v(bottom_highp) v(bottom_highn)
let phase = 2*pi*19.0625e6*time

let held = v(bottomp) - v(bottomn)
let first = sqrt(mean(held*sin(phase))^2 + mean(held*cos(phase))^2)
let third = sqrt(mean(held*sin(3*phase))^2 + mean(held*cos(3*phase))^2)
let fifth = sqrt(mean(held*sin(5*phase))^2 + mean(held*cos(5*phase))^2)
let hd3_suppression_db = 20*log10(first/third)
let hd5_suppression_db = 20*log10(first/fifth)

let held = v(bottom_lowp) - v(bottom_lown)
let first = sqrt(mean(held*sin(phase))^2 + mean(held*cos(phase))^2)
let third = sqrt(mean(held*sin(3*phase))^2 + mean(held*cos(3*phase))^2)
let fifth = sqrt(mean(held*sin(5*phase))^2 + mean(held*cos(5*phase))^2)
let hd3_low_suppression_db = 20*log10(first/third)
let hd5_low_suppression_db = 20*log10(first/fifth)

let held = v(bottom_highp) - v(bottom_highn)
let first = sqrt(mean(held*sin(phase))^2 + mean(held*cos(phase))^2)
let third = sqrt(mean(held*sin(3*phase))^2 + mean(held*cos(3*phase))^2)
let fifth = sqrt(mean(held*sin(5*phase))^2 + mean(held*cos(5*phase))^2)
let hd3_high_suppression_db = 20*log10(first/third)
let hd5_high_suppression_db = 20*log10(first/fifth)

print hd3_suppression_db hd5_suppression_db
print hd3_low_suppression_db hd5_low_suppression_db
print hd3_high_suppression_db hd5_high_suppression_db
.endc

.end
