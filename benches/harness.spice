* t&h testbench harness: supplies, source impedances, trim code, next stage

vsupply vdd 0 {vdd}
vground vss 0 0

vcm_drive vcm_source 0 {vdd/2}
rcm vcm_source vcm 1k
ccm vcm 0 10p

* input common mode, vcm unless a row moves it within the port range
.param cm_offset=0
.param vin_cm={vdd/2+cm_offset}

.include dut.spice

* cmfb has no dc path, so it starts near the sink bias (0.81 to 0.83 V at the three corners, ota_op
* operating point) with the cmfb capacitors charged to their steady level, and the warm-up only trims the rest
.ic v(xdut.cmfb)=0.82 v(voutp)={vdd/2} v(voutn)={vdd/2}
