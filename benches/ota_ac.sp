comtrah ota dc gain with its hold-phase load

.include hold_config.spice

.control
set num_threads=1
save v(outp_ota) v(outn_ota) v(outp) v(outn) v(xp) v(xn)

* a differential signal in series with the outputs; the gain is read across the ota's own pins
alter @vmp[acmag] = 0.5
alter @vmn[acmag] = 0.5
alter @vmn[acphase] = 180
ac lin 1 100 100
let gain = (v(outp_ota) - v(outn_ota))/(v(xn) - v(xp))
let gain_db = db(gain)
let gain_sign = real(gain)/abs(gain)
print gain_db gain_sign
if gain_sign < 0
  echo Error: the ota gain has the wrong sign
end

* feedback factor of the hold configuration, for the model's static gain, read at 1 MHz
* because the leakage of the open S3 shunts x at 100 Hz
ac lin 1 1meg 1meg
let beta = abs(v(xp) - v(xn))/abs(v(outp) - v(outn))
print beta
.endc

.end
