comtrah sfdr and power, 61 cycles in 128 samples at -1 dBFS, or the cycles that a run sets

.include ../spice/comtrah.spice
.include next_stage.spice
.include harness.spice

* a 250 ps step moves the third harmonic by 3 dB at tt, and eight holds of warm-up leave the common mode 4 to 10 mV off
.param period=25n half=12.5n edge=100p warmup=16 samples=128 cycles=61
.param fin={cycles/(samples*period)}
.param amplitude={0.25*10**(-1/20)}
.param tstart={warmup*period}
.param tstop={(warmup+samples)*period}

vclk_drive clk_source 0 pulse(0 {vdd} {-edge/2} {edge} {edge} {half-edge} {period})
vinp_drive vinp_source 0 sin({vin_cm} {amplitude} {fin})
vinn_drive vinn_source 0 sin({vin_cm} {-amplitude} {fin})

.tran 10p {tstop} 0 100p


* measurement windows for the control section
.csparam bias_from={tstart-period}
.csparam record_start={tstart}
.csparam common_from={tstart-2n}
.csparam common_to={tstart-1n}
.csparam record_end={tstop}
.csparam supply={vdd}

.control
set num_threads=1
save v(clk) v(voutp) v(voutn) v(vcm) i(vtest) i(vsupply)
run

* checks before measuring
meas tran ibias_a avg i(vtest) from=$&bias_from to=$&record_start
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
  echo Error: output common mode $&cm_error_mv mV from vcm at the start of the record
end

meas tran supply_a avg i(vsupply) from=$&record_start to=$&record_end
let power_mw = -supply_a*supply*1e3
print power_mw

let vd = v(voutp)-v(voutn)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt v(clk) vd
.endc

.end
