import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from comtrah import measure, model_fit, ngspice, spectrum, waveform

PERIOD = 25e-9
HALF = 12.5e-9
EDGE = 100e-12
WARMUP = 16
AMPLITUDE = 0.25 * 10 ** (-1 / 20)

# tracking record: a sampled sine at three tones across the band in turn, none of them coherent with a
# 128-point record, so that no tone of a comparison is fitted. S1's own tracking is read on the top
# plates 1 ns before S3 opens, while S3 still holds the bottom plates at vcm and before the clock edge
# kicks them. What S3 adds as it opens is the rest of the charge held 10 ns into hold
TONES = [5.3e6, 11.9e6, 17.7e6]
TRACK_HOLDS = 20
LEAD = 1e-9

# feedthrough: the last tone goes on after the clock stops in the last hold
FEEDTHROUGH_TIME = 170e-9

# steps record: each pair is a plain sample at one level and a hold at another, differential, so that
# it shows what the hold keeps of the previous sample. A pair at one level is the reference, and its
# hold is stretched to give the final value. Then a slow ramp
LEVEL = 0.45
STEPS = [0.0, 0.25, 0.5, 0.9]
PAIRS = [(sign * (LEVEL - step), sign * LEVEL) for sign in (1, -1) for step in STEPS]
STEP_HOLD = 40e-9
RAMP_HOLDS = 16
RAMP_SPAN = 0.48

# the comparison: the sfdr testbench at the tone of a run that sets cycles, 61 in 128 by default
SAMPLES = 128
CYCLES = 61


def fail(message):
    sys.exit(f"model: {message}")


class Schedule:
    """Clock and input corners of a block transient, and the times at which its parts start."""

    def __init__(self):
        self.clock = [(0.0, 0.0)]
        self.level = [(0.0, 0.0)]
        self.marks = {}
        self.time = EDGE

    def edge(self, t, before, after):
        self.clock.extend([(t - EDGE / 2, before), (t + EDGE / 2, after)])

    def move(self, value):
        self.level.extend([(self.time - EDGE / 2, self.level[-1][1]), (self.time + EDGE / 2, value)])

    def sample(self, hold=PERIOD - HALF):
        self.edge(self.time, 0, 1)
        self.edge(self.time + HALF, 1, 0)
        self.time += HALF + hold


def tracking_schedule():
    plan = Schedule()
    for _ in range(WARMUP):
        plan.sample()
    for index in range(len(TONES)):
        plan.marks[f"tone{index}"] = plan.time
        for _ in range(TRACK_HOLDS):
            plan.sample()

    # the clock stays low after the last sample, whose hold is stretched for the feedthrough
    plan.marks["feedthrough"] = plan.time - (PERIOD - HALF)
    plan.time = plan.marks["feedthrough"] + FEEDTHROUGH_TIME
    plan.marks["end"] = plan.time
    return plan


def steps_schedule():
    plan = Schedule()
    for _ in range(WARMUP):
        plan.sample()
    plan.marks["steps"] = plan.time
    for before, after in PAIRS:
        plan.move(before)
        plan.sample()
        plan.move(after)
        plan.sample(STEP_HOLD if before == after else PERIOD - HALF)
    plan.marks["ramp"] = plan.time
    plan.move(-RAMP_SPAN)
    for _ in range(RAMP_HOLDS):
        plan.sample()
    plan.level.append((plan.time, RAMP_SPAN))
    plan.marks["end"] = plan.time
    return plan


def blocks_deck(header, netlist, name, plan, difference, check_from):
    clock_points = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in plan.clock)
    level_points = " ".join(f"{t:.6e} {v:.6g}" for t, v in plan.level)
    return "\n".join([
        f"* model block run: {name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'comtrah.spice'}",
        f".include {ROOT / 'benches' / 'next_stage.spice'}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "",
        f"vclk_drive clk_source 0 pwl({clock_points})",
        f"vlevel level 0 pwl({level_points})" if "v(level)" in difference else "",
        f"bdiff difference 0 v = {difference}",
        "binp vinp_source 0 v = {vin_cm} + v(difference)/2",
        "binn vinn_source 0 v = {vin_cm} - v(difference)/2",
        "",
        f".tran 10p {plan.marks['end']:.6e} 0 100p",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(xdut.p1a) v(voutp) v(voutn) v(vinp_source) v(vinn_source) v(xdut.sp) v(xdut.sn) v(xdut.xp) v(xdut.xn) v(vcm) i(vtest)",
        "run",
        f"meas tran ibias_a avg i(vtest) from={check_from - PERIOD:.6e} to={check_from:.6e}",
        f"meas tran common_v avg v(voutp) from={check_from - 2e-9:.6e} to={check_from - 1e-9:.6e}",
        f"meas tran commonn_v avg v(voutn) from={check_from - 2e-9:.6e} to={check_from - 1e-9:.6e}",
        f"meas tran vcm_v avg v(vcm) from={check_from - 2e-9:.6e} to={check_from - 1e-9:.6e}",
        "let ibias_ua = -ibias_a*1e6",
        "let cm_error_mv = 1e3*((common_v+commonn_v)/2-vcm_v)",
        "print ibias_ua cm_error_mv",
        "if ibias_ua < 12 or ibias_ua > 29",
        "  echo Error: bias current $&ibias_ua uA at the test pin, outside 12 to 29 uA",
        "end",
        "if abs(cm_error_mv) > 5",
        "  echo Error: output common mode $&cm_error_mv mV from vcm after the warm-up",
        "end",
        "let vd = v(voutp)-v(voutn)",
        "let vind = v(vinp_source)-v(vinn_source)",
        "let vsp = v(xdut.sp)-v(xdut.xp)",
        "let vsn = v(xdut.sn)-v(xdut.xn)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(clk) v(xdut.p1a) vd vind v(vinp_source) v(vinn_source) vsp vsn",
        ".endc",
        ".end",
        "",
    ])


def tracking_deck(header, netlist, plan):
    # each tone starts from zero at its mark, so the input is continuous
    starts = [plan.marks[f"tone{index}"] for index in range(len(TONES))]
    tones = [f"{2 * AMPLITUDE:.6g}*sin({2 * np.pi * tone:.9g}*(time-{start:.6e}))" for tone, start in zip(TONES, starts)]
    difference = tones[-1]
    for index in reversed(range(len(TONES) - 1)):
        difference = f"time < {starts[index + 1]:.6e} ? {tones[index]} : ({difference})"
    difference = f"time < {starts[0]:.6e} ? 0 : ({difference})"
    return blocks_deck(header, netlist, "tracking", plan, difference, starts[0])


def steps_deck(header, netlist, plan):
    return blocks_deck(header, netlist, "steps", plan, "v(level)", plan.marks["steps"])


def bench_deck(name, header, netlist, cycles=None):
    """A testbench of benches/ as it stands, with the cells of this run and its includes made absolute."""
    lines = (ROOT / "benches" / name).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        body.append(line)
    if cycles is not None:
        body = [re.sub(r"\bcycles=61\b", f"cycles={cycles}", line) if line.startswith(".param") else line for line in body]
        if sum(f"cycles={cycles}" in line for line in body) != 1:
            fail(f"{name} sets its cycles in no one .param line")
    return "\n".join([f"* model bench, {lines[0]}", f".include {header}", f".include {netlist}", *body])


def simulate(folder, name, text):
    try:
        return ngspice.run(folder, name, text)
    except ngspice.SimulationError as error:
        fail(str(error))


def printed(log, names, name):
    try:
        return ngspice.printed(log, names, name)
    except ngspice.SimulationError as error:
        fail(str(error))


class Record:
    """One block run's waveform, with the inputs of both sides about their common mode."""

    def __init__(self, path, level):
        self.columns = waveform.read(path, ["time", "v(clk)", "v(xdut.p1a)", "vd", "vind", "v(vinp_source)",
                                            "v(vinn_source)", "vsp", "vsn"])
        self.time = self.columns["time"]
        self.falls = waveform.edges(self.time, self.columns["v(clk)"], level, falling=True)
        self.opens = waveform.edges(self.time, self.columns["v(xdut.p1a)"], level, falling=True)
        self.sources = ("v(vinp_source)", "v(vinn_source)")
        self.common = np.mean(self.columns[self.sources[0]] + self.columns[self.sources[1]]) / 2
        self.slopes = [model_fit.slope(self.time, self.columns[source]) for source in self.sources]
        self.accelerations = [model_fit.slope(self.time, slope) for slope in self.slopes]
        self.jerks = [model_fit.slope(self.time, acceleration) for acceleration in self.accelerations]

    def at(self, name, instants):
        return waveform.at(self.time, self.columns[name], instants)

    def sides(self, instants):
        """Inputs of both sides at the instants, and their slopes there."""
        return ([self.at(source, instants) - self.common for source in self.sources],
                [np.interp(instants, self.time, slope) for slope in self.slopes])

    def derivatives(self, instants):
        """Second and third time derivatives of both sides' inputs at the instants."""
        return [np.array([np.interp(instants, self.time, side) for side in sides]) for sides in (self.accelerations, self.jerks)]

    def within(self, instants, start, end, count, what):
        chosen = instants[(instants > start) & (instants < end)]
        if len(chosen) != count:
            fail(f"{len(chosen)} {what}, not {count}")
        return chosen


def fit(folder, plans, hold, level):
    track = Record(folder / "tracking.txt", level)
    steps = Record(folder / "steps.txt", level)
    marks = plans["tracking"].marks

    # tracking through S1, over the three tones
    holds = len(TONES) * TRACK_HOLDS
    opens = track.within(track.opens, marks["tone0"], marks["feedthrough"] + 5e-9, holds, "p1a falls in the tracking record")
    falls = track.within(track.falls, marks["tone0"], marks["feedthrough"] + 5e-9, holds, "holds in the tracking record")
    inputs, rates = track.sides(opens - LEAD)
    sampled = track.at("vsp", opens - LEAD) - track.at("vsn", opens - LEAD)
    params = model_fit.tracking(inputs, rates, *track.derivatives(opens - LEAD), sampled)

    # what S3 adds as it opens
    inputs, rates = track.sides(opens)
    alone = model_fit.differential(model_fit.tracked, params, inputs, rates)
    held = track.at("vsp", falls + 10e-9) - track.at("vsn", falls + 10e-9)
    params.update(model_fit.freeze(inputs, rates, *track.derivatives(opens), alone, held))

    # gain of the hold loop
    params["ota_gain"] = hold["ota_gain"]
    params["beta"] = hold["beta"]
    gain = 1 / (1 + 1 / (hold["ota_gain"] * hold["beta"]))

    # settle steps: the reference pairs are stretched
    marks = plans["steps"].marks
    step_falls = steps.within(steps.falls, marks["steps"], marks["ramp"], 2 * len(PAIRS), "holds in the settle steps")[1::2]
    early = steps.at("vd", step_falls + 10e-9)
    same = np.array([before == after for before, after in PAIRS])
    stretched = step_falls[same]
    final = np.array([np.mean(steps.at("vd", fall + np.linspace(35e-9, 39e-9, 9))) for fall in stretched])
    after = np.array([pair[1] for pair in PAIRS])[same]
    if np.any(np.abs(final - after) > 0.02):
        fail(f"settle steps held {np.round(final, 3)} V, not {after} V")
    late = np.column_stack([steps.at("vd", stretched + t) - final for t in (5e-9, 8e-9)])
    fastest = 0.0
    for fall in stretched:
        window = (steps.time > fall + 0.5e-9) & (steps.time < fall + 10e-9)
        fastest = max(fastest, np.max(np.abs(model_fit.slope(steps.time[window], steps.columns["vd"][window]))))
    params.update(model_fit.settling(final, -(early[same] - final), -late, fastest))

    # what the hold keeps of the previous sample, against the reference pair at the same level
    reference = {pair[1]: held for pair, held in zip(PAIRS, early) if pair[0] == pair[1]}
    moved = ~same
    jumps = np.array([after - before for before, after in PAIRS])[moved]
    extra = np.array([reference[after] - held for (before, after), held in zip(PAIRS, early) if before != after])
    params.update(model_fit.memory(jumps, extra))

    # slow ramp: the static error from sample to held output
    ramp_falls = steps.within(steps.falls, marks["ramp"], marks["end"], RAMP_HOLDS, "holds in the ramp")
    held = steps.at("vd", ramp_falls + 10e-9)
    sampled = model_fit.differential(model_fit.frozen, params, *steps.sides(ramp_falls))
    params.update(model_fit.pedestal(sampled, held, gain, params))

    # feedthrough, once the last sample has settled
    marks = plans["tracking"].marks
    chosen = (track.time > marks["feedthrough"] + 50e-9) & (track.time < marks["end"] - 1e-9)
    params.update(model_fit.feedthrough(track.time[chosen], track.columns["vind"][chosen], track.columns["vd"][chosen], TONES[-1]))

    params["noise"] = hold["noise_uv"] * 1e-6
    return params, (track.common + steps.common) / 2


NAMES = {"tau0": "TAU0", "a1": "A1", "a2": "A2", "a4": "A4", "k2": "K2", "k3": "K3", "f1": "F1", "f2": "F2",
         "f3": "F3", "f4": "F4", "p0": "P0", "p1": "P1",
         "p2": "P2", "p3": "P3", "p4": "P4", "p5": "P5", "ota_gain": "OTA_GAIN", "beta": "BETA", "tau_cl": "TAU_CL",
         "r10": "R10", "vlin": "VLIN", "slew": "SLEW", "m1": "M1", "m3": "M3", "ft_in": "FT_IN", "ft_quad": "FT_QUAD",
         "ft_freq": "FT_FREQ", "noise": "NOISE"}

# terms that a run can leave out, to show what each gives
DROPS = {"rate": {"k2": 0.0, "k3": 0.0},
         "tracking": {"a1": 0.0, "a2": 0.0, "a4": 0.0, "k2": 0.0, "k3": 0.0},
         "freeze": {"f2": 0.0, "f3": 0.0, "f4": 0.0},
         "pedestal": {"p0": 0.0, "p1": 0.0, "p2": 0.0, "p3": 0.0, "p4": 0.0, "p5": 0.0},
         "residual": {"r10": 0.0, "m1": 0.0, "m3": 0.0}}


def harmonics(held, cycles):
    """Third and fifth harmonics of a coherent record, in dBc."""
    power = spectrum.power_spectrum(held)
    bins = spectrum.harmonic_bins(len(held), cycles, 5)
    return {order: 10 * np.log10(power[bins[order - 2]] / power[cycles]) for order in (3, 5)}


def icarus(folder, params, common, name, samples, cycles, noise, drop=()):
    """Runs the model on a coherent sine record and returns its spectrum figures and held samples."""
    chosen = dict(params)
    if not noise:
        chosen["noise"] = 0.0
    for term in drop:
        chosen.update(DROPS[term])
    lines = [f"defparam dut.{NAMES[key]} = {value:.12g};" for key, value in chosen.items()]
    (folder / f"{name}_params.svh").write_text("\n".join(lines) + "\n")
    binary = folder / f"{name}.vvp"
    output = folder / f"model_{name}.txt"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-I", str(folder),
                           f"-DPARAMS=\"{name}_params.svh\"", f"-Precord_tb.SAMPLES={samples}", f"-Precord_tb.CYCLES={cycles}",
                           f"-Precord_tb.VCM={common:.9g}",
                           str(ROOT / "model" / "comtrah.sv"), str(ROOT / "model" / "record_tb.sv")],
                          capture_output=True, text=True)
    if done.returncode:
        fail(f"iverilog failed for {name}: {(done.stdout + done.stderr).strip()[:300]}")
    done = subprocess.run(["vvp", "-n", str(binary), f"+out={output}"], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "record done" not in done.stdout:
        fail(f"vvp failed for {name}: {(done.stdout + done.stderr).strip()[:300]}")
    try:
        held = np.loadtxt(output, ndmin=1)
    except ValueError as error:
        fail(f"{output.name}: {error}")
    if held.shape != (samples,) or not np.all(np.isfinite(held)):
        fail(f"{output.name} holds {held.size} samples, not {samples} finite ones")
    return {**spectrum.analyse(held, cycles), "held": held}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    try:
        cycles = spectrum.coherent_bin(SAMPLES, int(float(os.environ.get("SIGNOFF_CYCLES", CYCLES))))
    except (ValueError, spectrum.SpectrumError) as error:
        fail(f"cycles {os.environ.get('SIGNOFF_CYCLES')}: {error}")

    # the comparison transient is the only long run, so the block runs go beside it
    plans = {"tracking": tracking_schedule(), "steps": steps_schedule()}
    decks = {"sfdr": bench_deck("sfdr.sp", header, netlist, cycles),
             "tracking": tracking_deck(header, netlist, plans["tracking"]),
             "steps": steps_deck(header, netlist, plans["steps"]),
             "ota_ac": bench_deck("ota_ac.sp", header, netlist),
             "noise": bench_deck("noise.sp", header, netlist)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        logs = dict(zip(decks, pool.map(lambda name: simulate(folder, name, decks[name]), decks)))
    amplifier = printed(logs["ota_ac"], ["gain_db", "beta"], "ota_ac")
    noise = printed(logs["noise"], ["noise_uv"], "noise")
    hold = {"ota_gain": 10 ** (amplifier["gain_db"] / 20), "beta": amplifier["beta"], "noise_uv": noise["noise_uv"]}

    try:
        params, common = fit(folder, plans, hold, level)
        transistor_held = measure.held(folder / "sfdr.txt", level)
        transistor = spectrum.analyse(transistor_held, cycles)
    except (waveform.WaveformError, model_fit.FitError, spectrum.SpectrumError) as error:
        fail(str(error))
    with open(folder / "params.txt", "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value:.9g}\n")

    model = icarus(folder, params, common, "128", SAMPLES, cycles, False)
    figures = {"cycles": cycles, "sfdr_transistor_db": transistor["sfdr_db"], "sfdr_db": model["sfdr_db"],
               "sfdr_difference_db": model["sfdr_db"] - transistor["sfdr_db"],
               "sfdr_delta_db": abs(model["sfdr_db"] - transistor["sfdr_db"])}
    for who, held in (("transistor", transistor_held), ("model", model["held"])):
        for order, value in harmonics(held, cycles).items():
            figures[f"{who}_hd{order}_dbc"] = value
    figures["sndr_db"] = icarus(folder, params, common, "4096", 4096, 1951, True)["sndr_db"]
    for term in DROPS:
        figures[f"sfdr_no_{term}_db"] = icarus(folder, params, common, f"no_{term}", SAMPLES, cycles, False, (term,))["sfdr_db"]
    for key in ("tau0", "a2", "k2", "k3", "f3", "f4", "p3", "p5", "r10", "m3", "noise"):
        figures[f"fit_{key}"] = params[key]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
