comtrah output noise of the held sample, hold and track terms, estimate from .noise with the reset floor

.include hold_config.spice

* temperature of the run, read back for the kT/C reference figure
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg

* track term at the output: the charge on Cs and Cx when S3 opens, (x+ - x-)/beta - (s+ - s-)
etrackx trackx 0 xp xn 1
etrack track trackx sp sn -1

* one sampling capacitor as the kit draws it at this corner, for the floor sqrt(2kT/(Cs beta))
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
vcref cref 0 dc 0 ac 1

.control
set num_threads=1

* ngspice has no periodic noise analysis, so each phase is taken as a static circuit
op
let kelvin = v(kelvin)
set kelvin = $&kelvin
alter @vcm_drive[acmag] = 1
noise v(outp_ota, outn_ota) vcm_drive dec 20 1k 2T
let hold = onoise_total*1e6
set hold = $&hold

* feedback factor of the same hold configuration, at 1 MHz, where the leakage of the open S3 is negligible
alter @vcm_drive[acmag] = 0
alter @vmp[acmag] = 0.5
alter @vmn[acmag] = 0.5
alter @vmn[acphase] = 180
ac lin 1 1meg 1meg
let beta = abs(v(xp) - v(xn))/abs(v(outp) - v(outn))
set beta = $&beta
let cs = abs(i(vcref))/(2*pi*1e6)
set cs = $&cs

* track configuration: S1 and S3 closed, S2 and the next stage's switch open
alterparam track = 1
reset
alter @etrackx[gain] = 1/$beta
op
alter @vcm_drive[acmag] = 1
noise v(track) vcm_drive dec 20 1k 2T
let track = onoise_total*1e6
set track = $&track

setplot const
let hold_uv = $hold
let track_noise_uv = $track
let beta = $beta
let cs_pf = $cs*1e12
* whatever resets Cs through a resistance leaves at least kT/Cs on each side, and the output takes the
* difference divided by beta; .noise of the static track circuit can read less, so the larger counts
let floor_uv = sqrt(2*1.380649e-23*$kelvin/($cs*beta))*1e6
let track_uv = track_noise_uv
if floor_uv > track_noise_uv
  let track_uv = floor_uv
end
let noise_uv = sqrt(hold_uv^2 + track_uv^2)
print hold_uv track_noise_uv floor_uv track_uv noise_uv beta cs_pf
.endc

.end
