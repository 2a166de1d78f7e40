comtrah output noise in hold, estimate from .noise with the sampled kT/C added

.include hold_config.spice

* temperature of the run, read back for the kT/C term
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg

.control
set num_threads=1
op
let kelvin = v(kelvin)
set kelvin = $&kelvin

* ngspice has no periodic noise analysis, so the hold phase is taken as a static circuit
alter @vcm_drive[acmag] = 1
noise v(outp_ota, outn_ota) vcm_drive dec 20 1k 20G
let hold_uv = onoise_total*1e6
let sampled_uv = sqrt(2*1.380649e-23*$kelvin/1e-12)*1e6
let noise_uv = sqrt(hold_uv^2 + sampled_uv^2)
print hold_uv sampled_uv noise_uv
.endc

.end
