"""Writes the synthetic waveforms in this folder. Run it from anywhere; the files are committed with it."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
PERIOD = 25e-9
HALF = 12.5e-9
EDGE = 100e-12


def clock_edges(track_starts, hold_ends):
    """Breakpoints of a clock that is high from each track start to the next hold start."""
    points = []
    for start, end in zip(track_starts, hold_ends):
        points += [(start - EDGE / 2, 0), (start + EDGE / 2, VDD), (start + HALF - EDGE / 2, VDD), (start + HALF + EDGE / 2, 0), (end - EDGE / 2, 0)]
    return points


def write(name, header, rows):
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def settling_case(name, taus, step, start_level):
    """Two stretched holds, up by step then down by step, settling with the two time constants."""
    first = 2 * PERIOD
    second = first + HALF + 200e-9
    last = second + HALF + 200e-9
    clock = clock_edges([first, second], [second, last])
    breaks = np.array([time for time, _ in clock])
    levels = np.array([level for _, level in clock])

    time = np.unique(np.concatenate([np.arange(0, last + 2e-9, 0.25e-9), breaks]))
    clk = np.interp(time, breaks, levels, left=0, right=VDD)
    differential = np.full_like(time, start_level)
    for tau, hold_start, target, origin in zip(taus, (first + HALF, second + HALF), (start_level + step, start_level), (start_level, start_level + step)):
        after = time >= hold_start
        differential[after] = target - (target - origin) * np.exp(-(time[after] - hold_start) / tau)
    write(name, ["time", "v(clk)", "vd"], zip(time, clk, differential))


def sine_case(name, harmonics, noise=0.0, seed=1, dc=0.0):
    """144 holds, 16 of warm-up, of a coherent sine (61 cycles in 128 samples) with harmonics at given dBc."""
    rng = np.random.default_rng(seed)
    holds = 144
    time, clk, differential = [], [], []
    amplitude = 0.5 * 10 ** (-1 / 20)
    for index in range(holds):
        start = index * PERIOD
        phase = 2 * np.pi * 61 * (index - 16) / 128
        value = amplitude * np.sin(phase)
        value += sum(amplitude * 10 ** (level / 20) * np.sin(order * phase) for order, level in harmonics.items())
        value += noise * rng.standard_normal() + dc
        for offset, level in ((0, 0), (EDGE, VDD), (HALF - EDGE / 2, VDD), (HALF + EDGE / 2, 0), (PERIOD - EDGE, 0)):
            time.append(start + offset)
            clk.append(level)
            differential.append(value if offset > HALF else 0.0)
    write(name, ["time", "v(clk)", "vd"], zip(time, clk, differential))


def feedthrough_case(name, ratio_db):
    time = np.arange(0, 1.2e-6, 0.25e-9)
    frequency = 61 / (128 * PERIOD)
    into = 0.5 * np.sin(2 * np.pi * frequency * time)
    out = 0.5 * 10 ** (ratio_db / 20) * np.sin(2 * np.pi * frequency * time + 1.1) + 0.12 + 2e-3 * time / 2e-6
    write(name, ["time", "vind", "vd"], zip(time, into, out))


def damaged(source, name, keep_lines=None, garble=None):
    with open(os.path.join(HERE, source)) as handle:
        lines = handle.readlines()
    if keep_lines:
        lines = lines[:keep_lines]
        lines[-1] = lines[-1].split()[0] + "\n"
    if garble:
        row, text = garble
        words = lines[row].split()
        words[-1] = text
        lines[row] = " ".join(words) + "\n"
    with open(os.path.join(HERE, name), "w") as handle:
        handle.writelines(lines)


if __name__ == "__main__":
    settling_case("settle_tau1n2.txt", (1.2e-9, 1.2e-9), 0.5, -0.25)
    settling_case("settle_tau2n4.txt", (2.4e-9, 2.4e-9), 0.5, -0.25)
    settling_case("settle_negative.txt", (1.2e-9, 1.2e-9), -0.5, 0.25)
    settling_case("settle_slow_first.txt", (2.4e-9, 1.2e-9), 0.5, -0.25)
    settling_case("settle_slow_last.txt", (1.2e-9, 2.4e-9), 0.5, -0.25)
    sine_case("sine_hd3_65.txt", {3: -65, 2: -72})
    sine_case("sine_hd2_58.txt", {2: -58, 5: -70})
    sine_case("sine_offset_3mv.txt", {3: -65}, dc=3e-3)
    feedthrough_case("feedthrough_70.txt", -70)
    damaged("settle_tau1n2.txt", "settle_truncated.txt", keep_lines=900)
    damaged("sine_hd3_65.txt", "sine_garbled.txt", garble=(300, "1.2.3e-4"))
