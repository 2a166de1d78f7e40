import numpy as np

from . import settling, spectrum, waveform

PERIOD = 25e-9
WARMUP = 16
SAMPLES = 128
CYCLES = 61
DELAY = 10e-9


def settle(path, level):
    """Error 10 ns into each of the two stretched holds, in mV, and the worst of them."""
    columns = waveform.read(path, ["time", "v(clk)", "vd"])
    errors = settling.hold_errors(columns["time"], columns["v(clk)"], columns["vd"], level, DELAY)
    if len(errors) != 2:
        raise waveform.WaveformError(f"{path}: {len(errors)} stretched holds, not 2")
    return {"rise_error_mv": errors[0] * 1e3, "fall_error_mv": errors[1] * 1e3, "error_mv": np.max(np.abs(errors)) * 1e3}


def held(path, level, warmup=WARMUP, samples=SAMPLES):
    """The output read once a hold, 10 ns after the falling clock edge, after the warm-up."""
    columns = waveform.read(path, ["time", "v(clk)", "vd"])
    falls = waveform.edges(columns["time"], columns["v(clk)"], level, falling=True)
    if len(falls) != warmup + samples:
        raise waveform.WaveformError(f"{path}: {len(falls)} holds, not {warmup + samples}")
    return waveform.at(columns["time"], columns["vd"], falls[warmup:] + DELAY)


def sfdr(path, level, warmup=WARMUP, samples=SAMPLES, cycles=CYCLES):
    """Spectrum and mean of the held output."""
    samples = held(path, level, warmup, samples)
    return {**spectrum.analyse(samples, cycles), "offset_mv": np.mean(samples) * 1e3}


def feedthrough(path, start, frequency=CYCLES / (SAMPLES * PERIOD), step=50e-12):
    """Output tone over input tone once the clock has stopped in hold, in dB."""
    columns = waveform.read(path, ["time", "vind", "vd"])
    grid = np.arange(start, columns["time"][-1], step)
    grid = grid[grid <= columns["time"][-1]]
    if len(grid) < 1000:
        raise waveform.WaveformError(f"{path}: the record after {start * 1e9:.1f} ns is too short")
    into = spectrum.sine_amplitude(grid, waveform.at(columns["time"], columns["vind"], grid), frequency)
    out = spectrum.sine_amplitude(grid, waveform.at(columns["time"], columns["vd"], grid), frequency)
    return {"input_v": into, "output_uv": out * 1e6, "ft_db": 20 * np.log10(out / into)}
