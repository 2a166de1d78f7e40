import numpy as np


class FitError(ValueError):
    pass


def tone(time, signal, frequency):
    """Complex amplitude of one tone by least squares, with offset and drift fitted beside it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 8:
        raise FitError("a tone fit needs 8 or more matching points")
    span = time[-1] - time[0]
    if span * frequency < 2:
        raise FitError("a tone fit needs two or more periods")
    phase = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(time), (time - time[0]) / span])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return complex(coefficients[0], -coefficients[1])


def slope(time, signal):
    """Time derivative on the given points, second-order accurate on an uneven grid."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise FitError("a slope needs three or more points in increasing time")
    return np.gradient(np.asarray(signal, dtype=float), time)


def tracking(time, vin, sampled, step=10e-12):
    """Fit vin - sampled = c + tau0 (1 + a1 v + a2 v^2 + a4 v^4) dv/dt, with v = vin about its mean.

    vin is the source voltage of one side and sampled the voltage across its sampling capacitor, over a
    stretch of tracking with a sine input. Returns tau0 in s and a1, a2, a4 in 1/V, 1/V^2, 1/V^4."""
    time = np.asarray(time, dtype=float)
    if len(time) < 100:
        raise FitError("the tracking record holds fewer than 100 points")
    grid = np.arange(time[0], time[-1], step)
    v = np.interp(grid, time, vin)
    v -= v.mean()
    error = v - np.interp(grid, time, sampled)
    rate = slope(grid, v)
    if np.ptp(v) < 0.1:
        raise FitError(f"the tracking record spans {np.ptp(v) * 1e3:.0f} mV, too little to fit tau(v)")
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
    """Residual of a step dv from the reset level, 10 ns into hold, as the model computes it."""
    dv = np.asarray(dv, dtype=float)
    slewing = np.clip((np.abs(dv) - params["vlin"]) / params["slew"], 0, t10)
    return params["r10"] * dv * np.exp(slewing / params["tau_cl"])


def settling(steps, early, late, floor=5e-6):
    """Residual share, slewing threshold and slew rate from hold steps.

    steps: final value of each step (V, from the reset level); early: their residual 10 ns into hold;
    late: their residuals at two earlier times (a pair per step, 5 ns and 8 ns into hold), for the
    closed-loop time constant. Residuals below floor are taken as no slewing."""
    steps = np.asarray(steps, dtype=float)
    early = np.asarray(early, dtype=float)
    late = np.asarray(late, dtype=float)
    if len(steps) != len(early) or late.shape != (len(steps), 2) or len(steps) < 4:
        raise FitError("settling needs four or more steps, each with its residuals at three times")
    magnitude = np.abs(steps)
    small = magnitude <= magnitude.min() * 1.01
    r10 = float(np.mean(early[small] / steps[small]))

    # time constant from the smallest steps, between 5 ns and 8 ns into hold
    ratios = late[small, 0] / late[small, 1]
    if np.any(ratios <= 1):
        raise FitError("the small-step residual does not fall from 5 ns to 8 ns into hold")
    tau_cl = float(np.mean(3e-9 / np.log(ratios)))

    # growth of the residual with step size above the small steps
    growth = []
    for level in sorted(set(np.round(magnitude[~small], 6))):
        chosen = np.isclose(magnitude, level)
        share = np.mean(early[chosen] / steps[chosen])
        if np.mean(np.abs(early[chosen])) > floor and abs(r10) * level > floor and share / r10 > 1:
            growth.append((level, np.log(share / r10)))
    if len(growth) < 2 or growth[-1][1] <= growth[0][1]:
        return {"r10": r10, "tau_cl": tau_cl, "vlin": 1.0, "slew": 1e9}
    (v1, g1), (v2, g2) = growth[0], growth[-1]
    rate = (g2 - g1) / (v2 - v1)
    vlin = max(0.0, v1 - g1 / rate)
    return {"r10": r10, "tau_cl": tau_cl, "vlin": vlin, "slew": 1 / (rate * tau_cl)}


def pedestal(sampled, held, gain, settle):
    """p0 to p3 of held = gain vs + p(vs) - e(gain vs + p(vs)), from a slow ramp.

    sampled: differential sample vs at each hold; held: the output 10 ns into that hold."""
    sampled = np.asarray(sampled, dtype=float)
    held = np.asarray(held, dtype=float)
    if len(sampled) != len(held) or len(sampled) < 8:
        raise FitError("the ramp needs eight or more holds")
    if np.ptp(sampled) < 0.5:
        raise FitError(f"the ramp spans {np.ptp(sampled):.3f} V, too little for a cubic")
    # the residual is small, so one fixed-point pass for the target is enough
    target = held + settle_error(settle, held)
    target = held + settle_error(settle, target)
    rest = target - gain * sampled
    coefficients = np.polynomial.polynomial.polyfit(sampled, rest, 3)
    return {f"p{k}": float(value) for k, value in enumerate(coefficients)}


def feedthrough(time, vin, vout, frequency):
    """In-phase and quadrature parts of the output tone over the input tone in hold."""
    into = tone(time, vin, frequency)
    out = tone(time, vout, frequency)
    if abs(into) < 1e-3:
        raise FitError("no input tone in the feedthrough record")
    ratio = out / into
    return {"ft_in": ratio.real, "ft_quad": ratio.imag, "ft_freq": frequency}
