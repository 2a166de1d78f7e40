comtrah ota operating point in hold, x at vcm -/+ 0.1 V, outputs at vcm -/+ 0.25 V
* typed out by benches/ota_op_deck.py from the ota netlist, not edited by hand

.include hold_config.spice

.control
set num_threads=1
let least = 10
set worst = none
let n_floor = 10
let n_ceiling = 10
let p_floor = 10
let p_ceiling = 10

foreach shift -0.1 0.1
foreach swing -0.5 0.5
alterparam xshift = $shift
alterparam vod = $swing
reset
op
let out_diff = v(outp) - v(outn)
let x_common = (v(xp) + v(xn))/2 - v(vcm)
print out_diff x_common

* main and booster devices, not the cmfb switches, which sit in triode
foreach dev xdut.xm0.msky130_fd_pr__nfet_01v8 xdut.xm1.msky130_fd_pr__nfet_01v8_lvt xdut.xm2.msky130_fd_pr__nfet_01v8_lvt xdut.xm3.msky130_fd_pr__pfet_01v8 xdut.xm4.msky130_fd_pr__pfet_01v8 xdut.xm5.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xm6.msky130_fd_pr__pfet_01v8_lvt xdut.xm7.msky130_fd_pr__nfet_01v8_lvt xdut.xm8.msky130_fd_pr__nfet_01v8_lvt xdut.xm9.msky130_fd_pr__nfet_01v8 xdut.xm10.msky130_fd_pr__nfet_01v8 xdut.xm20.msky130_fd_pr__pfet_01v8
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xm21.msky130_fd_pr__pfet_01v8_lvt xdut.xm12.msky130_fd_pr__nfet_01v8_lvt xdut.xm13.msky130_fd_pr__nfet_01v8_lvt xdut.xm14.msky130_fd_pr__nfet_01v8 xdut.xmb3.msky130_fd_pr__pfet_01v8_lvt xdut.xmb4.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xmb1.msky130_fd_pr__nfet_01v8_lvt xdut.xmb2.msky130_fd_pr__nfet_01v8_lvt xdut.xmb5.msky130_fd_pr__nfet_01v8 xdut.xbn.xm0.msky130_fd_pr__pfet_01v8 xdut.xbn.xm1.msky130_fd_pr__pfet_01v8_lvt xdut.xbn.xm2.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xbn.xm3.msky130_fd_pr__nfet_01v8 xdut.xbn.xm4.msky130_fd_pr__nfet_01v8 xdut.xbn.xm5.msky130_fd_pr__nfet_01v8 xdut.xbn.xm6.msky130_fd_pr__nfet_01v8 xdut.xbn.xm7.msky130_fd_pr__pfet_01v8_lvt xdut.xbn.xm8.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xbn.xm9.msky130_fd_pr__pfet_01v8 xdut.xbn.xm10.msky130_fd_pr__pfet_01v8 xdut.xbn.xm11.msky130_fd_pr__nfet_01v8 xdut.xbn.xm12.msky130_fd_pr__nfet_01v8 xdut.xbn.xm13.msky130_fd_pr__nfet_01v8 xdut.xbn.xm14.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xbn.xm15.msky130_fd_pr__nfet_01v8 xdut.xbn.xm16.msky130_fd_pr__nfet_01v8 xdut.xbp.xm0.msky130_fd_pr__nfet_01v8 xdut.xbp.xm1.msky130_fd_pr__nfet_01v8_lvt xdut.xbp.xm2.msky130_fd_pr__nfet_01v8_lvt xdut.xbp.xm3.msky130_fd_pr__pfet_01v8
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xbp.xm4.msky130_fd_pr__pfet_01v8 xdut.xbp.xm5.msky130_fd_pr__pfet_01v8_lvt xdut.xbp.xm6.msky130_fd_pr__pfet_01v8_lvt xdut.xbp.xm7.msky130_fd_pr__nfet_01v8 xdut.xbp.xm8.msky130_fd_pr__nfet_01v8 xdut.xbp.xm9.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xbp.xm10.msky130_fd_pr__nfet_01v8 xdut.xbp.xm11.msky130_fd_pr__pfet_01v8 xdut.xbp.xm12.msky130_fd_pr__pfet_01v8 xdut.xbp.xm13.msky130_fd_pr__pfet_01v8_lvt xdut.xbp.xm14.msky130_fd_pr__pfet_01v8_lvt xdut.xbp.xm15.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end
foreach dev xdut.xbp.xm16.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < least
    let least = margin
    set worst = $dev
  end
end

* booster headroom, read as the margin of each output cascode
foreach dev xdut.xbn.xm5.msky130_fd_pr__nfet_01v8 xdut.xbn.xm6.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < n_floor
    let n_floor = margin
  end
end
foreach dev xdut.xbn.xm7.msky130_fd_pr__pfet_01v8_lvt xdut.xbn.xm8.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < n_ceiling
    let n_ceiling = margin
  end
end
foreach dev xdut.xbp.xm7.msky130_fd_pr__nfet_01v8 xdut.xbp.xm8.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < p_floor
    let p_floor = margin
  end
end
foreach dev xdut.xbp.xm5.msky130_fd_pr__pfet_01v8_lvt xdut.xbp.xm6.msky130_fd_pr__pfet_01v8_lvt
  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])
  if margin < p_ceiling
    let p_ceiling = margin
  end
end
end
end

echo worst device $worst
let min_vdsat_margin_mv = 1000*least
let boost_n_floor_mv = 1000*n_floor
let boost_n_ceiling_mv = 1000*n_ceiling
let boost_p_floor_mv = 1000*p_floor
let boost_p_ceiling_mv = 1000*p_ceiling
print min_vdsat_margin_mv boost_n_floor_mv boost_n_ceiling_mv boost_p_floor_mv boost_p_ceiling_mv
.endc

.end
