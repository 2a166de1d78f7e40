import numpy as np


class WaveformError(ValueError):
    pass


def read(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise WaveformError(f"{path}: {len(lines)} lines, no waveform")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in {' '.join(lines[0])}")

    width = len(header)
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != width:
            raise WaveformError(f"{path}: line {number} has {len(row)} columns, not {width}")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")

    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: table[:, header.index(name.lower())] for name in names}


def edges(time, signal, level, falling):
    """Times at which the signal crosses the level, interpolated."""
    above = signal > level
    index = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def at(time, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise WaveformError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, signal)
