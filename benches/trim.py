import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import ngspice, trim

REFERENCE = "@m.xbias.xmnr.msky130_fd_pr__nfet_01v8[id]"

CIRCUIT = """
.param code=8
.param ramp=2u

* supply ramp, so that the start-up circuit acts in every run
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vground vss 0 0
vtrim3 trim[3] 0 pwl(0 0 {ramp} {vdd*floor(code/8)})
vtrim2 trim[2] 0 pwl(0 0 {ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim[1] 0 pwl(0 0 {ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim[0] 0 pwl(0 0 {ramp} {vdd*(code-2*floor(code/2))})

* test pin held at mid level
vtest test_source 0 0.9
rtest ibias_test test_source 1k

* ota gate loads on the bias lines, gate area of every device each line drives at about 8 fF/um2
cvbn vbn 0 0.3p
cvbp vbp 0 1.7p
cvcn vcn 0 0.05p
cvcp vcp 0 0.3p

xbias trim[3] trim[2] trim[1] trim[0] ibias_test vbn vbp vcn vcp vdd vss bias
"""

# the header sets .temp and every reset reloads it, so each run sets its own temperature after the reset
RUN = """reset
option temp={temp}
save i(vtest) {reference}
tran 10n 8u
meas tran test_a avg i(vtest) from=7u to=8u
meas tran reference_a avg {reference} from=7u to=8u
echo reading {label} {temp} $&test_a $&reference_a
"""


def deck(name, runs):
    lines = [f"* bias trim, {name}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
             CIRCUIT, ".control", "set num_threads=1"]
    for code, temp in runs:
        lines += [f"alterparam code={code}", RUN.format(temp=temp, label=code, reference=REFERENCE)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, runs):
    """{(code, temp): (ibias_test in uA, reference current in uA)} for each run, or exit on any failure."""
    try:
        log = ngspice.run(folder, name, deck(name, runs))
    except ngspice.SimulationError as error:
        sys.exit(f"trim: {error}")

    temperatures = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if temperatures != [float(temp) for _, temp in runs]:
        sys.exit(f"trim: {name} ran at {temperatures} C, not at {[temp for _, temp in runs]} C")

    readings = {}
    for code, temp, test, reference in re.findall(r"^reading (\d+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        readings[int(code), float(temp)] = (-float(test) * 1e6, float(reference) * 1e6)
    missing = [run for run in runs if (run[0], float(run[1])) not in readings]
    if missing:
        sys.exit(f"trim: {name} gave no reading for code and temperature {missing}")
    return readings


def main():
    folder = os.environ["SIGNOFF_DIR"]

    # 16 codes at 27 C, read at the test pin
    sweep = simulate(folder, "codes", [(code, 27) for code in range(trim.CODES)])
    path = os.path.join(folder, "readings.csv")
    trim.write_readings(path, [sweep[code, 27.0][0] for code in range(trim.CODES)])
    try:
        code = trim.pick_code(trim.read_readings(path))
    except trim.TrimError as error:
        sys.exit(f"trim: {error}")

    # picked code at both ends of the temperature range
    ends = simulate(folder, "drift", [(code, 27), (code, 0), (code, 70)])
    reference = sweep[code, 27.0][1]
    if abs(ends[code, 27.0][1] / reference - 1) > 1e-3:
        sys.exit(f"trim: the second run reads {ends[code, 27.0][1]:.4g} uA at code {code}, the first {reference:.4g} uA")

    print(f"code = {code}")
    print(f"ibias_test_ua = {sweep[code, 27.0][0]:.5g}")
    print(f"error_pct = {abs(trim.error_pct(reference)):.4g}")
    print(f"untrimmed_pct = {trim.error_pct(sweep[trim.NOMINAL_CODE, 27.0][1]):.4g}")
    print(f"drift_pct = {trim.drift_pct(ends[code, 0.0][1], ends[code, 70.0][1], ends[code, 27.0][1]):.4g}")
    print(f"step_pct = {trim.largest_step_pct([sweep[index, 27.0][1] for index in range(trim.CODES)]):.4g}")


if __name__ == "__main__":
    main()
