comtrah full-scale step settling, two stretched holds

.include ../spice/comtrah.spice
.include next_stage.spice
.include harness.spice

.param period=25n half=12.5n edge=100p stretch=200n warmup=16
.param full=0.25
.param tstep1={warmup*period}
.param tstep2={tstep1+half+stretch}
.param tlast={tstep2+half+stretch}
.param tstop={tlast+2n}

* clk: square wave for the warm-up, then two tracks each followed by a 200 ns hold
vclk_warm clk_warm 0 pulse(0 {vdd} {-edge/2} {edge} {edge} {half-edge} {period})
vclk_step clk_step 0 pwl(0 0 {tstep1-edge/2} 0 {tstep1+edge/2} {vdd} {tstep1+half-edge/2} {vdd} {tstep1+half+edge/2} 0
+ {tstep2-edge/2} 0 {tstep2+edge/2} {vdd} {tstep2+half-edge/2} {vdd} {tstep2+half+edge/2} 0
+ {tlast-edge/2} 0 {tlast+edge/2} {vdd})
bclk clk_source 0 v = time < {tstep1-period/4} ? v(clk_warm) : v(clk_step)

* input: minus full scale, up at the first step, down at the second
vinp_drive vinp_source 0 pwl(0 {vin_cm-full} {tstep1-edge/2} {vin_cm-full} {tstep1+edge/2} {vin_cm+full}
+ {tstep2-edge/2} {vin_cm+full} {tstep2+edge/2} {vin_cm-full})
vinn_drive vinn_source 0 pwl(0 {vin_cm+full} {tstep1-edge/2} {vin_cm+full} {tstep1+edge/2} {vin_cm-full}
+ {tstep2-edge/2} {vin_cm-full} {tstep2+edge/2} {vin_cm+full})

.tran 10p {tstop} 0 100p


* measurement windows for the control section
.csparam bias_from={tstep1-period}
.csparam bias_to={tstep1}
.csparam common_from={tstep1-2n}
.csparam common_to={tstep1-1n}

.control
set num_threads=1
save v(clk) v(voutp) v(voutn) v(vcm) i(vtest)
run

let vd = v(voutp)-v(voutn)
let vc = (v(voutp)+v(voutn))/2-v(vcm)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(clk) vd vc

* checks before measuring
meas tran ibias_a avg i(vtest) from=$&bias_from to=$&bias_to
meas tran common_v avg v(voutp) from=$&common_from to=$&common_to
meas tran commonn_v avg v(voutn) from=$&common_from to=$&common_to
meas tran vcm_v avg v(vcm) from=$&common_from to=$&common_to
let ibias_ua = -ibias_a*1e6
let cm_error_mv = 1e3*((common_v+commonn_v)/2-vcm_v)
print ibias_ua cm_error_mv
if ibias_ua < 12 or ibias_ua > 29
  echo Error: bias current $&ibias_ua uA at the test pin, outside 12 to 29 uA
end
if abs(cm_error_mv) > 5
  echo Error: output common mode $&cm_error_mv mV from vcm before the first step
end

.endc

.end
