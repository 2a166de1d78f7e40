import argparse
import importlib.util
import io
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from comtrah import measure, spectrum, trim, waveform

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
FULL_SCALE_V = 0.5
RATE_HZ = 1 / measure.PERIOD
BAND_MV = 0.49
STARTUP_TEMPS = (0, 70)


class MissingRun(Exception):
    pass


def need(path):
    if not path.is_file():
        raise MissingRun(f"{path} is missing")
    return path


def load_loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def trim_samples():
    limits = tomllib.loads((ROOT / "signoff" / "comtrah.limits.toml").read_text())
    return next(row["samples"] for row in limits["spec"] if row["name"] == "bias_trim")


def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6, 4), dpi=100, sharex=rows > 1, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path):
    # a palette of 64 colours keeps the figures with many thin lines under 60 kB
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, dither=Image.Dither.NONE)
    image.save(path, optimize=True)


def dbfs(power):
    return 10 * np.log10(np.maximum(power, 1e-30) / (FULL_SCALE_V ** 2 / 2))


# settling in hold

def long_holds(time, clock, level):
    falls = waveform.edges(time, clock, level, falling=True)
    rises = waveform.edges(time, clock, level, falling=False)
    holds = []
    for start in falls:
        later = rises[rises > start]
        if len(later) and later[0] - start > 100e-9:
            holds.append((start, later[0] - 0.5e-9))
    return holds


def settle(runs, out):
    fig, (top, bottom) = figure(2)
    for corner in CORNERS:
        path = need(runs / "settle" / corner / "settle.txt")
        columns = waveform.read(path, ["time", "v(clk)", "vd"])
        time, vd = columns["time"], columns["vd"]
        holds = long_holds(time, columns["v(clk)"], np.max(columns["v(clk)"]) / 2)
        if len(holds) != 2:
            raise MissingRun(f"{path} holds {len(holds)} stretched holds, not 2")
        for (start, end), style in zip(holds, ("-", "--")):
            window = (time > start - 2e-9) & (time < start + 16e-9)
            final = np.interp(end, time, vd)
            label = corner if style == "-" else None
            top.plot((time[window] - start) * 1e9, vd[window], style, color=COLOURS[corner], lw=1, label=label)
            bottom.plot((time[window] - start) * 1e9, (vd[window] - final) * 1e3, style, color=COLOURS[corner], lw=1)
            bottom.plot(10, (np.interp(start + measure.DELAY, time, vd) - final) * 1e3, "o", color=COLOURS[corner], ms=3)

    top.set_ylabel("voutp - voutn (V)")
    top.legend(loc="center right", fontsize=8)
    top.set_title("Full-scale step in hold, rising (solid) and falling (dashed)", fontsize=9)
    bottom.axhspan(-BAND_MV, BAND_MV, color="0.85")
    bottom.axvline(10, color="k", lw=0.8)
    bottom.set_ylim(-2, 2)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("time from the falling clk edge (ns)")
    for axis in (top, bottom):
        axis.grid(lw=0.3)
    save(fig, out / "settle.png")


# output spectra

def transistor_record(runs, corner="tt"):
    path = need(runs / "sfdr" / corner / "sfdr.txt")
    columns = waveform.read(path, ["time", "v(clk)", "vd"])
    falls = waveform.edges(columns["time"], columns["v(clk)"], np.max(columns["v(clk)"]) / 2, falling=True)
    if len(falls) != measure.WARMUP + measure.SAMPLES:
        raise MissingRun(f"{path} holds {len(falls)} holds, not {measure.WARMUP + measure.SAMPLES}")
    return waveform.at(columns["time"], columns["vd"], falls[measure.WARMUP:] + measure.DELAY)


# the model testbench writes one differential output sample in volts a line
def model_record(runs, samples, corner="tt"):
    path = need(runs / "model" / corner / f"model_{samples}.txt")
    try:
        record = np.loadtxt(path, ndmin=1)
    except ValueError as error:
        raise MissingRun(f"{path} is not one number a line: {error}") from None
    if record.shape != (samples,) or not np.all(np.isfinite(record)):
        raise MissingRun(f"{path} holds {record.size} samples, not {samples} finite ones")
    return record


def windowed_power(record):
    # 4-term Blackman-Harris, scaled so that a tone reads its own amplitude whether the record is coherent or not
    length = len(record)
    phase = 2 * np.pi * np.arange(length) / length
    window = 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)
    values = np.fft.rfft((record - record.mean()) * window) / window.sum()
    power = np.abs(values) ** 2
    power[1:] *= 2
    return power


def spectra(runs, out):
    held = transistor_record(runs)
    model_short = model_record(runs, measure.SAMPLES)
    model_long = model_record(runs, 4096)

    fig, (top, bottom) = figure(2)
    bins = np.arange(measure.SAMPLES // 2 + 1) * RATE_HZ / measure.SAMPLES / 1e6
    sfdr_db = spectrum.analyse(held, measure.CYCLES)["sfdr_db"]
    top.vlines(bins, -140, dbfs(spectrum.power_spectrum(held)), color=COLOURS["tt"], lw=1.2,
               label=f"transistors, SFDR {sfdr_db:.1f} dB")
    top.plot(bins, dbfs(spectrum.power_spectrum(model_short)), "k.", ms=3, label="model")
    top.set_title(f"{measure.SAMPLES} samples at tt", fontsize=9)

    frequency = np.arange(4096 // 2 + 1) * RATE_HZ / 4096 / 1e6
    bottom.plot(frequency, dbfs(windowed_power(model_long)), color="k", lw=0.6)
    bottom.set_title("model, 4096 samples at tt (Blackman-Harris window)", fontsize=9)
    bottom.set_xlabel("frequency (MHz)")
    for axis in (top, bottom):
        axis.set_ylim(-140, 5)
        axis.set_ylabel("dBFS")
        axis.grid(lw=0.3)
    top.legend(loc="upper right", fontsize=8)
    save(fig, out / "spectrum.png")


# main loop gain in hold

def loop(runs, out):
    bench = load_loop_bench()
    fig, (top, bottom) = figure(2)
    for corner in CORNERS:
        folder = runs / "loop" / corner
        for kind in ("v", "i"):
            need(folder / f"main_dm_{kind}.txt")
        frequency, gain = bench.tian(folder, "main_dm")
        unity, margin = bench.margin(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], lw=1,
                     label=f"{corner}, {unity / 1e6:.0f} MHz, {margin:.1f} deg")
        bottom.semilogx(frequency, phase, color=COLOURS[corner], lw=1)
        bottom.plot(unity, margin - 180, "o", color=COLOURS[corner], ms=3)

    top.axhline(0, color="k", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    top.set_ylim(-40, 100)
    top.legend(loc="lower left", fontsize=8, title="unity gain, phase margin", title_fontsize=8)
    bottom.axhline(-180, color="k", lw=0.8)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.set_xlim(1e3, 2e10)
        axis.grid(lw=0.3, which="both")
    save(fig, out / "loop.png")


# test-pin current against code

def trim_codes(runs, out):
    samples = trim_samples()
    fig, (axis,) = figure()
    codes = np.arange(trim.CODES)
    for corner in CORNERS:
        for sample in range(1, samples + 1):
            readings = trim.read_readings(need(runs / "trim" / f"{corner}_temp_27_sample_{sample}" / "readings.csv"))
            picked = trim.pick_code(readings)
            label = f"{corner}, {samples} samples" if sample == 1 else None
            axis.plot(codes, readings, color=COLOURS[corner], lw=0.5, alpha=0.6, label=label)
            axis.plot(picked, readings[picked], "o", color=COLOURS[corner], ms=2.5)

    axis.axhspan(trim.TARGET_UA * 0.95, trim.TARGET_UA * 1.05, color="0.85")
    axis.axhline(trim.TARGET_UA, color="k", lw=0.8)
    axis.set_xticks(codes)
    axis.set_xlabel("trim code")
    axis.set_ylabel("ibias_test at 27 C (uA)")
    axis.set_title("Test-pin current, picked code marked, 20 uA within 5 % shaded", fontsize=9)
    axis.legend(loc="upper left", fontsize=8)
    axis.grid(lw=0.3)
    save(fig, out / "trim.png")


# bias start-up

def startup(runs, out):
    fig, (top, bottom) = figure(2)
    for corner in CORNERS:
        for temp, style in zip(STARTUP_TEMPS, ("-", "--")):
            columns = waveform.read(need(runs / "startup" / f"{corner}_temp_{temp}" / "startup.txt"),
                                    ["time", "v(vdd)", "reference"])
            time = columns["time"] * 1e6
            top.plot(time, columns["v(vdd)"], style, color=COLOURS[corner], lw=1)
            bottom.plot(time, columns["reference"] * 1e6, style, color=COLOURS[corner], lw=1, label=f"{corner}, {temp} C")

    top.set_ylabel("vdd (V)")
    top.set_title("Supply ramp of 10 us, at the code picked at 27 C", fontsize=9)
    bottom.set_ylabel("reference current (uA)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=7, ncol=3)
    for axis in (top, bottom):
        axis.axvline(10, color="k", lw=0.8)
        axis.grid(lw=0.3)
    save(fig, out / "startup.png")


CURVES = {"settle": settle, "spectrum": spectra, "loop": loop, "trim": trim_codes, "startup": startup}


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from the run folders of signoff/comtrah.toml.")
    parser.add_argument("runs", nargs="?", default="build/signoff/comtrah/spec", type=Path)
    parser.add_argument("out", nargs="?", default="doc", type=Path)
    parser.add_argument("--only", nargs="+", choices=CURVES, default=list(CURVES))
    arguments = parser.parse_args()

    # every curve is tried, and each one that lacks its data is named, so no figure goes missing unnoticed
    failed = []
    for name in arguments.only:
        try:
            CURVES[name](arguments.runs, arguments.out)
            print(f"plots: wrote {arguments.out / name}.png")
        except (MissingRun, waveform.WaveformError, spectrum.SpectrumError, trim.TrimError, ValueError) as error:
            failed.append(name)
            print(f"plots: {name}.png not written: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"plots: {len(failed)} of {len(arguments.only)} figures not written ({', '.join(failed)})")


if __name__ == "__main__":
    main()
