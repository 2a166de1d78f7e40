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


# terms of one side in its input v and slope r, as the model writes them
SLOPE_TERMS = {"r": lambda x, r: r, "v2r": lambda x, r: x**2 * r, "v4r": lambda x, r: x**4 * r,
               "vr2": lambda x, r: x * r**2, "r3": lambda x, r: r**3}


def slope_terms(v, rate, acceleration, jerk, target, terms, what):
    """Least-squares coefficients of the named one-side terms on a differential target, beside linear
    and static terms.

    A tone's second and third derivatives make a gain and a phase that differ from tone to tone. They
    are linear, so the model leaves them out, but the fit must hold them or they land in the slope
    terms. The static terms are left to the pedestal, which the ramp measures."""
    v, rate, acceleration, jerk = (np.asarray(x, dtype=float) for x in (v, rate, acceleration, jerk))
    target = np.asarray(target, dtype=float)
    count = len(target)
    if any(x.shape != (2, count) for x in (v, rate, acceleration, jerk)) or count < 24:
        raise FitError(f"the {what} fit needs 24 or more holds on both sides")
    if np.ptp(v[0] - v[1]) < 0.2 or np.ptp(rate[0] - rate[1]) <= 0:
        raise FitError(f"the {what} record spans {np.ptp(v[0] - v[1]) * 1e3:.0f} mV, too little for its terms")

    def differential(term):
        return term(v[0], rate[0]) - term(v[1], rate[1])

    basis = np.column_stack([differential(SLOPE_TERMS[name]) for name in terms]
                            + [acceleration[0] - acceleration[1], jerk[0] - jerk[1], np.ones(count), v[0] - v[1],
                               differential(lambda x, r: x**3), differential(lambda x, r: x**5)])
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0):
        raise FitError(f"the {what} record leaves a term of the fit at zero")

    # on one tone the slope squared is a polynomial in v, so the terms can't be told apart
    singular = np.linalg.svd(basis / scale, compute_uv=False)
    if singular[-1] < 1e-6 * singular[0]:
        raise FitError(f"the {what} record can't separate slope from level terms; it needs two tones")
    coefficients, *_ = np.linalg.lstsq(basis / scale, target, rcond=None)
    return dict(zip(terms, coefficients / scale))


def tracking(v, rate, acceleration, jerk, sampled):
    """Fit the differential sample to S1's tracking terms, tau0 (1 + a2 v^2 + a4 v^4) dv/dt +
    k2 v (dv/dt)^2 + k3 (dv/dt)^3 on each side.

    v, rate, acceleration, jerk: input of each side about its common mode at each sampling instant
    and its first three time derivatives there, as pairs of arrays (p side, n side); sampled: the
    differential sample that the capacitors hold. Returns tau0 in s, a2 and a4 in 1/V^2 and 1/V^4,
    k2 in s^2/V^2 and k3 in s^3/V^2. Terms even in v and dv/dt cancel between the sides, so a1 is
    not seen and is returned as zero."""
    v = np.asarray(v, dtype=float)
    found = slope_terms(v, rate, acceleration, jerk, (v[0] - v[1]) - np.asarray(sampled, dtype=float),
                        ["r", "v2r", "v4r", "vr2", "r3"], "tracking")
    tau0 = found["r"]
    if not tau0 > 0:
        raise FitError(f"tracking time constant {tau0:.3g} s is not positive")
    return {"tau0": tau0, "a1": 0.0, "a2": found["v2r"] / tau0, "a4": found["v4r"] / tau0, "k2": found["vr2"],
            "k3": found["r3"]}


def freeze(v, rate, acceleration, jerk, tracked_sample, held):
    """Fit what S3's opening adds to the sample, (f1 + f2 v^2) dv/dt + f3 v (dv/dt)^2 + f4 (dv/dt)^3 on
    each side.

    v, rate, acceleration, jerk: as for tracking, at the instants when S3 opens; tracked_sample: the
    differential sample that S1's tracking alone gives there; held: what the capacitors hold 10 ns into
    hold. Returns f1 in s, f2 in s/V^2, f3 in s^2/V^2 and f4 in s^3/V^2."""
    found = slope_terms(v, rate, acceleration, jerk, np.asarray(tracked_sample, dtype=float) - np.asarray(held, dtype=float),
                        ["r", "v2r", "vr2", "r3"], "freeze")
    return {"f1": float(found["r"]), "f2": float(found["v2r"]), "f3": float(found["vr2"]), "f4": float(found["r3"])}


def differential(side, params, inputs, rates):
    """A one-side function of the model on both sides, p less n."""
    return side(params, inputs[0], rates[0]) - side(params, inputs[1], rates[1])


def tracked(params, v, rate):
    """One side's sample as the model computes it."""
    v = np.asarray(v, dtype=float)
    rate = np.asarray(rate, dtype=float)
    return v - tau(params, v) * rate - params["k2"] * v * rate**2 - params["k3"] * rate**3


def frozen(params, v, rate):
    """One side's sample once S3 has opened, as the model computes it."""
    v = np.asarray(v, dtype=float)
    rate = np.asarray(rate, dtype=float)
    return (tracked(params, v, rate) - (params["f1"] + params["f2"] * v**2) * rate - params["f3"] * v * rate**2
            - params["f4"] * rate**3)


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


def pedestal(sampled, held, gain, params):
    """p0 to p5 of held = gain vs + p(vs) - e(target) - m(step), from consecutive holds of a slow ramp.

    sampled: differential sample vs at each hold; held: the output 10 ns into that hold. The first
    hold has no known step and is used only as the previous sample."""
    sampled = np.asarray(sampled, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(sampled) != len(held) or len(sampled) < 12:
        raise FitError("the ramp needs twelve or more holds")
    if np.ptp(sampled) < 0.5:
        raise FitError(f"the ramp spans {np.ptp(sampled):.3f} V, too little for a quintic")
    # the residuals are small, so two fixed-point passes for the targets are enough
    target = held.copy()
    for _ in range(2):
        target = held + settle_error(params, target) + np.r_[0.0, memory_error(params, np.diff(target))]
    rest = target[1:] - gain * sampled[1:]
    coefficients = np.polynomial.polynomial.polyfit(sampled[1:], rest, 5)
    return {f"p{k}": float(value) for k, value in enumerate(coefficients)}


def feedthrough(time, vin, vout, frequency):
    """In-phase and quadrature parts of the output tone over the input tone in hold."""
    into = tone(time, vin, frequency)
    out = tone(time, vout, frequency)
    if abs(into) < 1e-3:
        raise FitError("no input tone in the feedthrough record")
    ratio = out / into
    return {"ft_in": ratio.real, "ft_quad": ratio.imag, "ft_freq": frequency}
