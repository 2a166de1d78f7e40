bias start-up after a 10 us supply ramp

* supply ramp; the operating points of the trim search take the dc value
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vground vss 0 0

.include trim_code.spice

* ota gate loads on the bias lines, gate area of every device each line drives at about 8 fF/um2
cvbn vbn 0 0.3p
cvbp vbp 0 1.7p
cvcn vcn 0 0.05p
cvcp vcp 0 0.3p

xbias trim[3] trim[2] trim[1] trim[0] ibias_test vbn vbp vcn vcp vdd vss bias

.tran 10n 20u

.control
set num_threads=1
save v(vdd) @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmsk.msky130_fd_pr__nfet_01v8[id]
run

let reference = @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) reference
let startup = abs(@m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmsk.msky130_fd_pr__nfet_01v8[id])
meas tran final_a avg reference from=18u to=20u
meas tran residual_a avg startup from=18u to=20u
let reference_ua = final_a*1e6
print reference_ua

* a bias that never started holds a tiny current, and a band drawn around that would read as settled,
* so outside 12 to 29 uA the time reads the whole 10 us of the run after the ramp
let time_us = 10
if reference_ua >= 12 and reference_ua <= 29
  let deviation = abs(reference/final_a - 1)
  meas tran settled_s when deviation=0.01 cross=last
  let settled_at_us = settled_s*1e6
  print settled_at_us

  * the time counts from the end of the ramp, and reads 0 where the current settled while the supply was still rising
  let time_us = settled_at_us - 10
  if time_us < 0
    let time_us = 0
  end
else
  echo the bias has not started: final reference current outside 12 to 29 uA
end
let residual_pct = 100*residual_a/final_a
print time_us
print residual_pct
.endc

.end
