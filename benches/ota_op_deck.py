"""Types out benches/ota_op.sp from the device list of the ota netlist: python3 benches/ota_op_deck.py build/xschem/ota.spice benches/ota_op.sp"""

import re
import sys


def devices(path):
    found, cell = [], None
    for line in open(path):
        match = re.match(r"\*{0,2}\.subckt (\S+)", line)
        if match:
            cell = match.group(1)
        match = re.match(r"(X[Mm]\S*) (\S+) \S+ (\S+) \S+ sky130_fd_pr__(\S+)", line)
        # gate capacitors, with drain and source on one net, have no headroom to judge
        if match and cell != "cmfb" and match.group(2) != match.group(3):
            found.append((cell, match.group(1).lower(), match.group(4)))
    return found


devs = devices(sys.argv[1])
where = {"ota": "xdut", "boost_n": "xdut.xbn", "boost_p": "xdut.xbp"}
paths = {(sub, name): f"{where[sub]}.{name}.msky130_fd_pr__{model}" for sub, name, model in devs}
def margin_loop(group, target, keep_worst):
    lines = ["foreach dev " + " ".join(group),
             "  let margin = abs(@m.{$dev}[vds]) - abs(@m.{$dev}[vdsat])",
             f"  if margin < {target}", f"    let {target} = margin"]
    if keep_worst:
        lines.append("    set worst = $dev")
    return lines + ["  end", "end"]
everything = list(paths.values())
body = []
for k in range(0, len(everything), 6):
    body += margin_loop(everything[k:k + 6], "least", True)
stages = {"n_floor": [paths["boost_n", "xm5"], paths["boost_n", "xm6"]],
          "n_ceiling": [paths["boost_n", "xm7"], paths["boost_n", "xm8"]],
          "p_floor": [paths["boost_p", "xm7"], paths["boost_p", "xm8"]],
          "p_ceiling": [paths["boost_p", "xm5"], paths["boost_p", "xm6"]]}
stage_lines = []
for target, group in stages.items():
    stage_lines += margin_loop(group, target, False)
text = f"""comtrah ota operating point in hold, x at vcm -/+ 0.1 V, outputs at vcm -/+ 0.25 V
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
{chr(10).join(body)}

* booster headroom, read as the margin of each output cascode
{chr(10).join(stage_lines)}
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
"""
open(sys.argv[2], "w").write(text)
