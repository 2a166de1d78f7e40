comtrah output offset and common mode in an early hold after the testbenches' initial condition, zero input

.include ../spice/comtrah.spice
.include next_stage.spice
.include harness.spice

.param period=25n half=12.5n edge=100p hold=9
.param tstop={(hold-1)*period+half+10n}

vclk clk_source 0 pulse(0 {vdd} {-edge/2} {edge} {edge} {half-edge} {period})
vinp_drive vinp_source 0 {vin_cm}
vinn_drive vinn_source 0 {vin_cm}

.tran 20p {tstop} 0 100p

.control
set num_threads=1
save v(voutp) v(voutn) v(vcm) v(xdut.cmfb) v(xdut.xota.gnp) v(xdut.xota.gnn) v(xdut.xota.vbcm)
run

* read where the plain offset testbench reads, but in the hold that the initial condition leaves
let last = length(time) - 1
let offset_mv = 1000*(v(voutp)[last] - v(voutn)[last])
let common_mv = 1000*((v(voutp)[last] + v(voutn)[last])/2 - v(vcm)[last])
let cmfb_v = v(xdut.cmfb)[last]
let vbcm_v = v(xdut.xota.vbcm)[last]
let gnp_v = v(xdut.xota.gnp)[last]
let gnn_v = v(xdut.xota.gnn)[last]
print offset_mv common_mv cmfb_v vbcm_v gnp_v gnn_v
.endc

.end
