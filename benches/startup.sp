bias start-up after a 10 us supply ramp

* supply ramp and code 8 (trim[3] follows the supply)
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0
vtrim3 trim[3] vdd 0
vtrim2 trim[2] vss 0
vtrim1 trim[1] vss 0
vtrim0 trim[0] vss 0

* test pin held at mid supply
vtest test_source 0 0.9
rtest ibias_test test_source 1k

* ota gate loads, rough estimates until the ota layout is extracted
cvbn vbn 0 0.15p
cvbp vbp 0 0.9p
cvcn vcn 0 0.03p
cvcp vcp 0 0.03p

xbias trim[3] trim[2] trim[1] trim[0] ibias_test vbn vbp vcn vcp vdd vss bias

.tran 10n 20u

.control
set num_threads=1
save @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmsk.msky130_fd_pr__nfet_01v8[id]
run

let reference = @m.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]
let startup = abs(@m.xbias.xmsp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xbias.xmsk.msky130_fd_pr__nfet_01v8[id])
meas tran final_a avg reference from=18u to=20u
meas tran residual_a avg startup from=18u to=20u

* time of the last exit from the 1 % band around the final current
let deviation = abs(reference/final_a - 1)
meas tran settled_s when deviation=0.01 cross=last

* start-up time counts from the end of the ramp, and reads 0 where the current settled while the supply was still rising
let settled_at_us = settled_s*1e6
let time_us = settled_at_us - 10
if time_us < 0
  let time_us = 0
end
let residual_pct = 100*residual_a/final_a
let reference_ua = final_a*1e6
print reference_ua
print settled_at_us
print time_us
print residual_pct
.endc

.end
