import numpy as np


class SpectrumError(ValueError):
    pass


def coherent_bin(samples, cycles):
    if cycles <= 0 or cycles >= samples / 2 or np.gcd(samples, cycles) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples is not coherent")
    return cycles


def power_spectrum(samples):
    """One-sided power per bin of a coherent record, no window, DC removed."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 16 or not np.all(np.isfinite(samples)):
        raise SpectrumError("a record needs 16 or more finite samples")
    spectrum = np.fft.rfft(samples - samples.mean()) / len(samples)
    power = np.abs(spectrum) ** 2
    power[1:] *= 2
    return power


def harmonic_bins(samples, cycles, count):
    """Bins of harmonics 2 to count, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * cycles) % samples
        bins.append(min(folded, samples - folded))
    return bins


def analyse(samples, cycles, harmonics=9):
    """SFDR, SNDR and THD of a coherently sampled sine, in dB."""
    length = len(samples)
    coherent_bin(length, cycles)
    power = power_spectrum(samples)
    signal = power[cycles]
    if signal <= 0:
        raise SpectrumError("no signal in the input bin")

    rest = power.copy()
    rest[0] = 0
    rest[cycles] = 0
    spur = rest.max()
    distortion = sum(power[index] for index in set(harmonic_bins(length, cycles, harmonics)) if index != cycles)
    return {
        "sfdr_db": 10 * np.log10(signal / spur) if spur > 0 else np.inf,
        "sndr_db": 10 * np.log10(signal / rest.sum()) if rest.sum() > 0 else np.inf,
        "thd_db": 10 * np.log10(distortion / signal) if distortion > 0 else -np.inf,
        "amplitude": np.sqrt(2 * signal),
        "spur_bin": int(np.argmax(rest)),
    }


def tone(time, signal, frequency):
    """Complex amplitude of one tone by least squares, with offset and drift fitted beside it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 8:
        raise SpectrumError("a fit needs 8 or more matching points")
    span = time[-1] - time[0]
    if span * frequency < 2:
        raise SpectrumError("a fit needs two or more periods")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time), (time - time[0]) / span])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(coefficients[0], -coefficients[1])


def sine_amplitude(time, signal, frequency):
    """Amplitude of one tone by least squares, with offset and drift fitted beside it."""
    return abs(tone(time, signal, frequency))
