comtrah output offset and common mode from a supply ramp, zero differential input

.include ../spice/comtrah.spice
.include next_stage.spice

* the output common mode follows the bias back from its start-up overshoot and still moves by
* about 0.03 mV a cycle at the end of the run, so fewer cycles shift common_mv
.param period=25n half=12.5n edge=100p ramp=200n cycles=64 held=8
.param tstop={ramp+cycles*period}

* supply ramp from 0 with no initial condition on any node; the operating points of the trim search
* take the dc value. vcm, both inputs and the clock follow the supply, as buffers on the same rail would
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vground vss 0 0

evcm vcm_source 0 vdd 0 0.5
rcm vcm_source vcm 1k
ccm vcm 0 10p

evinp vinp_source 0 vdd 0 0.5
evinn vinn_source 0 vdd 0 0.5
vclk_unit clk_unit 0 pulse(0 1 {-edge/2} {edge} {edge} {half-edge} {period})
bclk clk_source 0 v = v(vdd)*v(clk_unit)

.include dut.spice

.tran 20p {tstop} 0 1n


* the last holds of the run, read 10 ns after each falling clock edge
.csparam first_read={tstop-held*period+half+10n}
.csparam bias_from={tstop-held*period}
.csparam bias_to={tstop}
.csparam held={held}
.csparam period={period}

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) i(vtest)
run

* a bias that has not started, or an output that moves from hold to hold, gives no offset
meas tran ibias_a avg i(vtest) from=$&bias_from to=$&bias_to
let ibias_ua = -ibias_a*1e6
print ibias_ua
if ibias_ua < 12 or ibias_ua > 29
  echo Error: bias current $&ibias_ua uA at the test pin, outside 12 to 29 uA
end

let vd = v(voutp)-v(voutn)
let vc = (v(voutp)+v(voutn))/2-v(vcm)
let offsets = vector(held)
let commons = vector(held)
let hold = 0
repeat $&held
  let instant = first_read + hold*period
  meas tran vd_at find vd at=$&instant
  meas tran vc_at find vc at=$&instant
  let offsets[$&hold] = vd_at*1e3
  let commons[$&hold] = vc_at*1e3
  let hold = hold + 1
end
print offsets commons

let offset_spread_mv = vecmax(offsets) - vecmin(offsets)
let common_spread_mv = vecmax(commons) - vecmin(commons)
print offset_spread_mv common_spread_mv
if offset_spread_mv > 0.5 or common_spread_mv > 0.5
  echo Error: the held output moves by $&offset_spread_mv mV differential and $&common_spread_mv mV common mode over the last holds
end

let offset_mv = offsets[held-1]
let common_mv = commons[held-1]
print offset_mv common_mv
.endc

.end
