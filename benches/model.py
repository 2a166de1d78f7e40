import os
import re
import subprocess
import sys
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
FREQUENCY = 61 / (128 * PERIOD)

# block transient: a sampled sine, feedthrough with the clock stopped, settle steps and a slow ramp.
# Each settle step is a stretched hold at a level after one plain sample at another, differential,
# so that it shows what the hold keeps of the previous sample
SINE_HOLDS = 32
FEEDTHROUGH_TIME = 250e-9
LEVEL = 0.45
STEPS = [0.0, 0.25, 0.5, 0.9]
PAIRS = [(sign * (LEVEL - step), sign * LEVEL) for sign in (1, -1) for step in STEPS]
STEP_HOLD = 40e-9
RAMP_HOLDS = 32
RAMP_SPAN = 0.48

def fail(message):
    sys.exit(f"model: {message}")


def schedule():
    """Clock and input corners of the block transient, and the times at which each part starts."""
    clock = [(0.0, 0.0)]
    level = [(0.0, 0.0)]
    marks = {}

    def edge(t, before, after):
        clock.extend([(t - EDGE / 2, before), (t + EDGE / 2, after)])

    def move(t, value):
        level.extend([(t - EDGE / 2, level[-1][1]), (t + EDGE / 2, value)])

    def sample(t, hold=PERIOD - HALF):
        edge(t, 0, 1)
        edge(t + HALF, 1, 0)
        return t + HALF + hold

    time = EDGE
    for _ in range(WARMUP):
        time = sample(time)
    marks["sine"] = time
    for _ in range(SINE_HOLDS):
        time = sample(time)
    time = sample(time, FEEDTHROUGH_TIME)
    marks["feedthrough"] = time - FEEDTHROUGH_TIME
    marks["steps"] = time
    for before, after in PAIRS:
        move(time, before)
        time = sample(time)
        move(time, after)
        time = sample(time, STEP_HOLD)
    marks["ramp"] = time
    move(time, -RAMP_SPAN)
    for _ in range(RAMP_HOLDS):
        time = sample(time)
    level.append((time, RAMP_SPAN))
    marks["end"] = time
    return clock, level, marks


def blocks_deck(header, netlist):
    clock, level, marks = schedule()
    clock_points = " ".join(f"{t:.6e} {{vdd*{v:g}}}" for t, v in clock)
    level_points = " ".join(f"{t:.6e} {v:.6g}" for t, v in level)
    sine = f"{2 * AMPLITUDE:.6g}*sin({2 * np.pi * FREQUENCY:.9g}*time)"
    return "\n".join([
        "* model block runs: sampled sine, feedthrough, settle steps and slow ramp in one transient",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice' / 'comtrah.spice'}",
        f".include {ROOT / 'benches' / 'next_stage.spice'}",
        f".include {ROOT / 'benches' / 'harness.spice'}",
        "",
        f"vclk_drive clk_source 0 pwl({clock_points})",
        f"vlevel level 0 pwl({level_points})",
        f"bdiff difference 0 v = time < {marks['steps'] - 2e-9:.6e} ? {sine} : v(level)",
        "binp vinp_source 0 v = {vin_cm} + v(difference)/2",
        "binn vinn_source 0 v = {vin_cm} - v(difference)/2",
        "",
        f".tran 10p {marks['end']:.6e} 0 100p",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk) v(xdut.p1a) v(voutp) v(voutn) v(vinp_source) v(vinn_source) v(xdut.sp) v(xdut.sn) v(xdut.xp) v(xdut.xn) v(vcm) i(vtest)",
        "run",
        f"meas tran ibias_a avg i(vtest) from={marks['sine'] - PERIOD:.6e} to={marks['sine']:.6e}",
        f"meas tran common_v avg v(voutp) from={marks['sine'] - 2e-9:.6e} to={marks['sine'] - 1e-9:.6e}",
        f"meas tran commonn_v avg v(voutn) from={marks['sine'] - 2e-9:.6e} to={marks['sine'] - 1e-9:.6e}",
        f"meas tran vcm_v avg v(vcm) from={marks['sine'] - 2e-9:.6e} to={marks['sine'] - 1e-9:.6e}",
        "let ibias_ua = -ibias_a*1e6",
        "let cm_error_mv = 1e3*((common_v+commonn_v)/2-vcm_v)",
        "print ibias_ua cm_error_mv",
        "if ibias_ua < 12 or ibias_ua > 29",
        "  echo Error: bias current $&ibias_ua uA at the test pin, outside 12 to 29 uA",
        "end",
        "if abs(cm_error_mv) > 5",
        "  echo Error: output common mode $&cm_error_mv mV from vcm before the sampled sine",
        "end",
        "let vd = v(voutp)-v(voutn)",
        "let vind = v(vinp_source)-v(vinn_source)",
        "let vsp = v(xdut.sp)-v(xdut.xp)",
        "let vsn = v(xdut.sn)-v(xdut.xn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata blocks.txt v(clk) v(xdut.p1a) vd vind v(vinp_source) v(vinn_source) vsp vsn",
        ".endc",
        ".end",
        "",
    ]), marks


def bench_deck(name, header, netlist):
    """A testbench of benches/ as it stands, with the cells of this run and its includes made absolute."""
    lines = (ROOT / "benches" / name).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        body.append(line)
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


def tracked(params, inputs, rates):
    """Differential sample vs from the inputs of both sides about their common mode and their slopes."""
    return sum(sign * (v - model_fit.tau(params, v) * rate) for sign, v, rate in zip((1, -1), inputs, rates))


def predict(params, inputs, rates):
    """Held outputs of consecutive samples as the model computes them, without noise and feedthrough."""
    vs = tracked(params, inputs, rates)
    gain = 1 / (1 + 1 / (params["ota_gain"] * params["beta"]))
    target = gain * vs + np.polynomial.polynomial.polyval(vs, [params[f"p{k}"] for k in range(4)])
    previous = np.r_[0.0, target[:-1]]
    return (target - model_fit.settle_error(params, target) - model_fit.memory_error(params, target - previous)
            - model_fit.sampled_error(params, inputs[0] - inputs[1], rates[0] - rates[1]))


def fit(folder, marks, hold, level):
    columns = waveform.read(folder / "blocks.txt", ["time", "v(clk)", "v(xdut.p1a)", "vd", "vind", "v(vinp_source)",
                                                     "v(vinn_source)", "vsp", "vsn"])
    time = columns["time"]
    falls = waveform.edges(time, columns["v(clk)"], level, falling=True)
    sources = ("v(vinp_source)", "v(vinn_source)")
    common = np.mean(columns[sources[0]] + columns[sources[1]]) / 2
    slopes = [model_fit.slope(time, columns[source]) for source in sources]

    def sides(instants):
        """Inputs of both sides about their common mode at the instants, and their slopes there."""
        return ([waveform.at(time, columns[source], instants) - common for source in sources],
                [np.interp(instants, time, slope) for slope in slopes])

    # tracking: the charge that each side holds when S3 opens on p1a, over the sampled sine
    opens = waveform.edges(time, columns["v(xdut.p1a)"], level, falling=True)
    opens = opens[(opens > marks["sine"]) & (opens < marks["feedthrough"])]
    if len(opens) != SINE_HOLDS:
        fail(f"{len(opens)} p1a falls in the sampled sine, not {SINE_HOLDS}")
    fits = []
    for v, rate, plate in zip(*sides(opens), ("vsp", "vsn")):
        sampled = waveform.at(time, columns[plate], opens)
        fits.append(model_fit.tracking(v, rate, sampled - sampled.mean()))
    params = {key: (fits[0][key] + fits[1][key]) / 2 for key in fits[0]}

    # gain of the hold loop
    params["ota_gain"] = hold["ota_gain"]
    params["beta"] = hold["beta"]
    gain = 1 / (1 + 1 / (hold["ota_gain"] * hold["beta"]))

    # settle steps: every second hold is stretched
    step_falls = falls[(falls > marks["steps"]) & (falls < marks["ramp"])]
    if len(step_falls) != 2 * len(PAIRS):
        fail(f"{len(step_falls)} holds in the settle steps, not {2 * len(PAIRS)}")
    stretched = step_falls[1::2]
    final = np.array([np.mean(waveform.at(time, columns["vd"], fall + np.linspace(35e-9, 39e-9, 9))) for fall in stretched])
    after = np.array([pair[1] for pair in PAIRS])
    if np.any(np.abs(final - after) > 0.02):
        fail(f"settle steps held {np.round(final, 3)} V, not {after} V")
    early = waveform.at(time, columns["vd"], stretched + 10e-9) - final
    late = np.column_stack([waveform.at(time, columns["vd"], stretched + t) - final for t in (5e-9, 8e-9)])
    fastest = 0.0
    for fall in stretched:
        window = (time > fall + 0.5e-9) & (time < fall + 10e-9)
        fastest = max(fastest, np.max(np.abs(model_fit.slope(time[window], columns["vd"][window]))))
    same = np.array([before == after for before, after in PAIRS])
    params.update(model_fit.settling(final[same], -early[same], -late[same], fastest))

    # what the hold keeps of the previous sample: the sampled part of it is in the tracking fit
    reference = {after: residual for (before, after), residual in zip(PAIRS, early) if before == after}
    steps = np.array([after - before for before, after in PAIRS])
    extra = np.array([reference[after] - residual for (before, after), residual in zip(PAIRS, early)])
    params.update(model_fit.memory(steps[~same], extra[~same]))

    # slow ramp
    ramp_falls = falls[(falls > marks["ramp"]) & (falls < marks["end"])]
    if len(ramp_falls) != RAMP_HOLDS:
        fail(f"{len(ramp_falls)} holds in the ramp, not {RAMP_HOLDS}")
    held = waveform.at(time, columns["vd"], ramp_falls + 10e-9)
    params.update(model_fit.pedestal(tracked(params, *sides(ramp_falls)), held, gain, params))

    # feedthrough, once the last sample has settled
    chosen = (time > marks["feedthrough"] + 50e-9) & (time < marks["steps"] - 3e-9)
    params.update(model_fit.feedthrough(time[chosen], columns["vind"][chosen], columns["vd"][chosen], FREQUENCY))

    # residual of the sampled sine's holds beyond the terms above
    sine_falls = falls[(falls > marks["sine"]) & (falls < marks["feedthrough"])]
    if len(sine_falls) != SINE_HOLDS:
        fail(f"{len(sine_falls)} holds in the sampled sine, not {SINE_HOLDS}")
    params.update(h0=0.0, h2=0.0, h4=0.0, d1=0.0, d3=0.0)
    inputs, rates = sides(sine_falls)
    held = waveform.at(time, columns["vd"], sine_falls + 10e-9)
    params.update(model_fit.sampled(inputs[0] - inputs[1], rates[0] - rates[1], predict(params, inputs, rates) - held))

    params["noise"] = hold["noise_uv"] * 1e-6
    return params, common


NAMES = {"tau0": "TAU0", "a1": "A1", "a2": "A2", "a4": "A4", "p0": "P0", "p1": "P1", "p2": "P2", "p3": "P3",
         "ota_gain": "OTA_GAIN", "beta": "BETA", "tau_cl": "TAU_CL", "r10": "R10", "vlin": "VLIN", "slew": "SLEW",
         "m1": "M1", "m3": "M3", "h0": "H0", "h2": "H2", "h4": "H4", "d1": "D1", "d3": "D3",
         "ft_in": "FT_IN", "ft_quad": "FT_QUAD", "ft_freq": "FT_FREQ", "noise": "NOISE"}


def icarus(folder, params, common, name, samples, cycles, noise, drop=()):
    """Runs the model on a coherent sine record and returns its held samples."""
    chosen = dict(params)
    if not noise:
        chosen["noise"] = 0.0
    for term in drop:
        if term == "slew":
            chosen["vlin"] = 1e3
        elif term == "residual":
            chosen.update(r10=0.0, m1=0.0, m3=0.0)
        elif term == "sampled":
            chosen.update(h0=0.0, h2=0.0, h4=0.0, d1=0.0, d3=0.0)
        elif term == "pedestal":
            chosen.update(p0=0.0, p1=0.0, p2=0.0, p3=0.0)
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
    return spectrum.analyse(held, cycles)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    level = float(os.environ["SIGNOFF_VDD"]) / 2

    text, marks = blocks_deck(header, netlist)
    simulate(folder, "blocks", text)
    amplifier = printed(simulate(folder, "ota_ac", bench_deck("ota_ac.sp", header, netlist)), ["gain_db", "beta"], "ota_ac")
    noise = printed(simulate(folder, "noise", bench_deck("noise.sp", header, netlist)), ["noise_uv"], "noise")
    hold = {"ota_gain": 10 ** (amplifier["gain_db"] / 20), "beta": amplifier["beta"], "noise_uv": noise["noise_uv"]}
    simulate(folder, "sfdr", bench_deck("sfdr.sp", header, netlist))

    try:
        params, common = fit(folder, marks, hold, level)
        transistor = measure.sfdr(folder / "sfdr.txt", level)
    except (waveform.WaveformError, model_fit.FitError, spectrum.SpectrumError) as error:
        fail(str(error))
    with open(folder / "params.txt", "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} = {value:.9g}\n")

    figures = {"sfdr_transistor_db": transistor["sfdr_db"]}
    short = icarus(folder, params, common, "128", 128, 61, False)
    figures["sfdr_db"] = short["sfdr_db"]
    figures["sfdr_delta_db"] = abs(short["sfdr_db"] - transistor["sfdr_db"])
    figures["sndr_db"] = icarus(folder, params, common, "4096", 4096, 1951, True)["sndr_db"]
    for term in ("slew", "residual", "pedestal", "sampled"):
        figures[f"sfdr_no_{term}_db"] = icarus(folder, params, common, f"no_{term}", 128, 61, False, (term,))["sfdr_db"]
    figures["sfdr_switch_only_db"] = icarus(folder, params, common, "switch_only", 128, 61, False,
                                            ("slew", "residual", "pedestal", "sampled"))["sfdr_db"]
    for key in ("tau0", "a2", "p3", "r10", "m3", "h2", "d3", "noise"):
        figures[f"fit_{key}"] = params[key]

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
