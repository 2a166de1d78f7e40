import numpy as np

from .spectrum import tone


class FitError(ValueError):
    pass


def slope(time, signal):
    """Time derivative on the given points, second-order accurate on an uneven grid."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise FitError("a slope needs three or more points in increasing time")
    return np.gradient(np.asarray(signal, dtype=float), time)


def tracking(v, rate, sampled):
    """Fit v - sampled = tau0 (1 + a1 v + a2 v^2 + a4 v^4) dv/dt plus a static cubic, one side at a time.

    v: input of one side about its common mode at each sampling instant; rate: its slope there (V/s);
    sampled: the voltage across that side's sampling capacitor there, less its mean. Returns tau0 in s
    and a1, a2, a4 in 1/V, 1/V^2, 1/V^4."""
    v = np.asarray(v, dtype=float)
    rate = np.asarray(rate, dtype=float)
    sampled = np.asarray(sampled, dtype=float)
    if not len(v) == len(rate) == len(sampled) or len(v) < 16:
        raise FitError("the tracking fit needs 16 or more sampling instants")
    if np.ptp(v) < 0.1 or np.ptp(rate) <= 0:
        raise FitError(f"the tracking record spans {np.ptp(v) * 1e3:.0f} mV, too little to fit tau(v)")
    error = v - sampled

    # static terms in track are fitted beside tau(v) and left to the pedestal, which the ramp measures
    basis = np.column_stack([rate, v * rate, v**2 * rate, v**4 * rate, np.ones_like(v), v, v**2, v**3])
    coefficients, *_ = np.linalg.lstsq(basis, error, rcond=None)
    tau0 = coefficients[0]
    if not tau0 > 0:
        raise FitError(f"tracking time constant {tau0:.3g} s is not positive")
    return {"tau0": tau0, "a1": coefficients[1] / tau0, "a2": coefficients[2] / tau0, "a4": coefficients[3] / tau0}


def tau(params, v):
    v = np.asarray(v, dtype=float)
    return params["tau0"] * (1 + params["a1"] * v + params["a2"] * v**2 + params["a4"] * v**4)


def settle_error(params, dv, t10=10e-9):
    """Residual 10 ns into hold of a step dv from the reset level, as the model computes it."""
    dv = np.asarray(dv, dtype=float)
    slewing = np.clip((np.abs(dv) - params["vlin"]) / params["slew"], 0, t10)
    start = np.sign(dv) * np.minimum(np.abs(dv), params["vlin"])
    return params["r10"] * start * np.exp(slewing / params["tau_cl"])


def memory_error(params, dv):
    """Residual 10 ns into hold left by the step dv between two samples."""
    dv = np.asarray(dv, dtype=float)
    return params["m1"] * dv + params["m3"] * dv**3


def settling(levels, early, late, slew):
    """Reset-step residual share, closed-loop time constant and slewing threshold.

    levels: held values (V, from the reset level) of holds that follow a sample at the same level;
    early: their residual 10 ns into hold; late: their residuals 5 ns and 8 ns into hold; slew: the
    fastest output slope seen in hold (V/s)."""
    levels = np.asarray(levels, dtype=float)
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if len(levels) < 2 or len(early) != len(levels) or late.shape != (len(levels), 2):
        raise FitError("settling needs two or more holds, each with its residuals at three times")
    if not slew > 0:
        raise FitError(f"output slew rate {slew:.3g} V/s is not positive")

    # mean magnitudes over the holds, because the loop rings and one hold's residual can pass
    # through zero near 5 ns or 8 ns
    ratio = np.mean(np.abs(late[:, 0])) / np.mean(np.abs(late[:, 1]))
    if not np.isfinite(ratio) or ratio <= 1:
        raise FitError("the residual does not fall from 5 ns to 8 ns into hold")
    tau_cl = float(3e-9 / np.log(ratio))

    params = {"tau_cl": tau_cl, "vlin": slew * tau_cl, "slew": slew, "r10": 1.0}
    params["r10"] = float(np.mean(early / settle_error(params, levels)))
    return params


def memory(steps, extra):
    """m1 and m3 of the residual left by the step between two samples, by least squares.

    steps: step from the previous sample (V); extra: residual 10 ns into hold beyond that of a hold
    at the same level after a sample at that level."""
    steps = np.asarray(steps, dtype=float)
    extra = np.asarray(extra, dtype=float)
    if len(steps) != len(extra) or len(np.unique(np.round(np.abs(steps), 6))) < 2:
        raise FitError("the memory fit needs steps of two or more sizes")
    basis = np.column_stack([steps, steps**3])
    (m1, m3), *_ = np.linalg.lstsq(basis, extra, rcond=None)
    return {"m1": float(m1), "m3": float(m3)}


def sampled_error(params, v, rate):
    """Residual 10 ns into hold of a sample of a moving input: a part that follows the input slope at
    the sampling instant, and a static part that a slow ramp does not show (differential)."""
    v = np.asarray(v, dtype=float)
    rate = np.asarray(rate, dtype=float)
    return (params["h0"] + params["h2"] * v**2 + params["h4"] * v**4) * rate + params["d1"] * v + params["d3"] * v**3


def sampled(v, rate, extra):
    """h0, h2, h4, d1 and d3 of the sampled-input residual, by least squares over sampled holds.

    v, rate: differential input and its slope at each sampling instant; extra: the residual 10 ns into
    each hold beyond what the other terms give."""
    v = np.asarray(v, dtype=float)
    rate = np.asarray(rate, dtype=float)
    extra = np.asarray(extra, dtype=float)
    if not len(v) == len(rate) == len(extra) or len(v) < 16:
        raise FitError("the sampled-input fit needs 16 or more holds")
    if np.ptp(rate) <= 0 or np.ptp(v) < 0.1:
        raise FitError("the sampled-input fit needs a moving input over a wide range")
    basis = np.column_stack([rate, v**2 * rate, v**4 * rate, v, v**3, np.ones_like(v)])
    coefficients, *_ = np.linalg.lstsq(basis, extra, rcond=None)
    return {name: float(value) for name, value in zip(("h0", "h2", "h4", "d1", "d3"), coefficients)}


def pedestal(sampled, held, gain, params):
    """p0 to p3 of held = gain vs + p(vs) - e(target) - m(step), from consecutive holds of a slow ramp.

    sampled: differential sample vs at each hold; held: the output 10 ns into that hold. The first
    hold has no known step and is used only as the previous sample."""
    sampled = np.asarray(sampled, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(sampled) != len(held) or len(sampled) < 8:
        raise FitError("the ramp needs eight or more holds")
    if np.ptp(sampled) < 0.5:
        raise FitError(f"the ramp spans {np.ptp(sampled):.3f} V, too little for a cubic")
    # the residuals are small, so two fixed-point passes for the targets are enough
    target = held.copy()
    for _ in range(2):
        target = held + settle_error(params, target) + np.r_[0.0, memory_error(params, np.diff(target))]
    rest = target[1:] - gain * sampled[1:]
    coefficients = np.polynomial.polynomial.polyfit(sampled[1:], rest, 3)
    return {f"p{k}": float(value) for k, value in enumerate(coefficients)}


def feedthrough(time, vin, vout, frequency):
    """In-phase and quadrature parts of the output tone over the input tone in hold."""
    into = tone(time, vin, frequency)
    out = tone(time, vout, frequency)
    if abs(into) < 1e-3:
        raise FitError("no input tone in the feedthrough record")
    ratio = out / into
    return {"ft_in": ratio.real, "ft_quad": ratio.imag, "ft_freq": frequency}
