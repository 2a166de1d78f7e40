comtrah output common-mode error in hold from the vbcm buffer, x at vcm and vcm -/+ 0.09 V

.include hold_config.spice

* the servo holds the outputs at vcm, so cmfb is the sink gate that the ota needs, and its gap to
* vbcm is the offset of the vbcm buffer, the output common-mode error that the sc cmfb leaves before
* its switches inject
.control
set num_threads=1
let gaps = vector(3)
let tails = vector(3)
let step = 0
foreach shift -0.09 0 0.09
  alterparam xshift = $shift
  reset
  op
  let gaps[$&step] = 1000*(v(cmfb) - v(xdut.vbcm))
  let tails[$&step] = @m.xdut.xm0.msky130_fd_pr__nfet_01v8[id]
  let step = step + 1
end

setplot const
let gap_low_mv = gaps[0]
let gap_mid_mv = gaps[1]
let gap_high_mv = gaps[2]
let tail_spread_pct = 100*(tails[2] - tails[0])/tails[0]
print gap_low_mv gap_mid_mv gap_high_mv tail_spread_pct
.endc

.end
