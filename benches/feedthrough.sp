comtrah hold-mode feedthrough, full-scale 19.06 MHz input, clock stopped in hold

.include ../spice/comtrah.spice
.include next_stage.spice
.include harness.spice

.param period=25n half=12.5n edge=100p warmup=16
.param fin={61/(128*period)}
.param full=0.25
.param tstopped={warmup*period+half}
.param tstart={tstopped+50n}
.param tstop={tstart+500n}

* the clock runs for the warm-up and then stays low, so the last sample is held
vclk_warm clk_warm 0 pulse(0 {vdd} {-edge/2} {edge} {edge} {half-edge} {period})
bclk clk_source 0 v = time < {tstopped+1n} ? v(clk_warm) : 0
vinp_drive vinp_source 0 sin({vin_cm} {full} {fin})
vinn_drive vinn_source 0 sin({vin_cm} {-full} {fin})

.tran 20p {tstop} 0 100p


* measurement windows for the control section
.csparam bias_from={tstart-period}
.csparam sample_time={tstopped}
.csparam record_start={tstart}
.csparam record_end={tstop}
.csparam supply={vdd}

.control
set num_threads=1
save v(clk) v(voutp) v(voutn) v(vinp) v(vinn) v(vcm) v(xdut.xp) v(xdut.xn) i(vtest)
run

* checks before measuring: bias alive, output common mode at vcm, the last sample held, neither output railed
meas tran ibias_a avg i(vtest) from=$&bias_from to=$&record_start
meas tran common_v avg v(voutp) from=$&record_start to=$&record_end
meas tran commonn_v avg v(voutn) from=$&record_start to=$&record_end
meas tran vcm_v avg v(vcm) from=$&record_start to=$&record_end
meas tran lowest_p min v(voutp) from=$&record_start to=$&record_end
meas tran lowest_n min v(voutn) from=$&record_start to=$&record_end
meas tran highest_p max v(voutp) from=$&record_start to=$&record_end
meas tran highest_n max v(voutn) from=$&record_start to=$&record_end
meas tran summing_p avg v(xdut.xp) from=$&record_start to=$&record_end
meas tran summing_n avg v(xdut.xn) from=$&record_start to=$&record_end
let vind = v(vinp)-v(vinn)
meas tran sampled_v find vind at=$&sample_time
let ibias_ua = -ibias_a*1e6
let cm_error_mv = 1e3*((common_v+commonn_v)/2-vcm_v)
let summing_error_mv = 1e3*((summing_p+summing_n)/2-vcm_v)
let held_error_mv = 1e3*(common_v-commonn_v-sampled_v)
let floor_mv = 1e3*lowest_p
if lowest_n < lowest_p
  let floor_mv = 1e3*lowest_n
end
let ceiling_mv = 1e3*(supply-highest_p)
if highest_n > highest_p
  let ceiling_mv = 1e3*(supply-highest_n)
end
print ibias_ua cm_error_mv summing_error_mv held_error_mv floor_mv ceiling_mv
if ibias_ua < 12 or ibias_ua > 29
  echo Error: bias current $&ibias_ua uA at the test pin, outside 12 to 29 uA
end
if abs(cm_error_mv) > 20
  echo Error: output common mode $&cm_error_mv mV from vcm in hold
end
if abs(summing_error_mv) > 50
  echo Error: summing nodes $&summing_error_mv mV from vcm in hold, so no track phase has set them
end
if abs(held_error_mv) > 50
  echo Error: the held output is $&held_error_mv mV from the input at the last clock fall, so nothing was tracked and held
end
if floor_mv < 200 or ceiling_mv < 200
  echo Error: an output is within 200 mV of a rail in hold
end

let vd = v(voutp)-v(voutn)
set wr_singlescale
set wr_vecnames
wrdata feedthrough.txt vind vd
.endc

.end
