import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import model_fit, spectrum

FREQUENCY = 19.0625e6
OMEGA = 2 * np.pi * FREQUENCY


def test_tone_reads_amplitude_and_phase():
    time = np.arange(0, 4 / FREQUENCY, 20e-12)
    signal = 0.3 * np.cos(OMEGA * time) - 0.1 * np.sin(OMEGA * time) + 0.05 + 1e3 * time
    assert spectrum.tone(time, signal, FREQUENCY) == pytest.approx(complex(0.3, 0.1), abs=1e-9)


def test_tone_needs_two_periods():
    time = np.arange(0, 1.5 / FREQUENCY, 20e-12)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(time, np.cos(OMEGA * time), FREQUENCY)


def tracking_samples(tau0, a2, a4, k2=0.0, k3=0.0, count=20):
    """Both sides' samples of a slow and then a fast tone, as the model bench's tracking record holds them."""
    instants = np.arange(count) * 25e-9
    v, rate, acceleration, jerk = [], [], [], []
    for frequency in (9.1e6, 23.3e6):
        omega = 2 * np.pi * frequency
        v.append(0.2228 * np.sin(omega * instants))
        rate.append(0.2228 * omega * np.cos(omega * instants))
        acceleration.append(-omega**2 * v[-1])
        jerk.append(-omega**2 * rate[-1])
    v, rate, acceleration, jerk = (np.concatenate(x) for x in (v, rate, acceleration, jerk))

    def side(x, r, a):
        error = tau0 * (1 + a2 * x**2 + a4 * x**4) * r + k2 * x * r**2 + k3 * r**3
        # a track gain error, a static bow and a second-order lag, which the fit must leave alone
        return 0.998 * x - 2e-4 * x**3 - 1e-20 * a - error

    sampled = side(v, rate, acceleration) - side(-v, -rate, -acceleration)
    return [np.array([x, -x]) for x in (v, rate, acceleration, jerk)] + [sampled]


def test_tracking_recovers_tau():
    found = model_fit.tracking(*tracking_samples(150e-12, 1.5, -4.0))
    assert found["tau0"] == pytest.approx(150e-12, rel=1e-6)
    assert found["a2"] == pytest.approx(1.5, abs=1e-4)
    assert found["a4"] == pytest.approx(-4.0, abs=1e-2)
    assert abs(found["k2"]) < 1e-24 and abs(found["k3"]) < 1e-32


def test_tracking_recovers_slope_terms():
    # a switch whose resistance rises with its current
    found = model_fit.tracking(*tracking_samples(450e-12, 0.06, 1.8, k2=3e-18, k3=-2e-26))
    assert found["tau0"] == pytest.approx(450e-12, rel=1e-6)
    assert found["k2"] == pytest.approx(3e-18, rel=1e-4)
    assert found["k3"] == pytest.approx(-2e-26, rel=1e-4)


def test_tracking_sign_of_curvature():
    assert model_fit.tracking(*tracking_samples(150e-12, -1.5, 0.0))["a2"] == pytest.approx(-1.5, abs=1e-4)


def test_tracking_rejects_short_flat_and_single_tone_records():
    v, rate, acceleration, jerk, sampled = tracking_samples(150e-12, 0, 0)
    with pytest.raises(model_fit.FitError):
        model_fit.tracking(v[:, :10], rate[:, :10], acceleration[:, :10], jerk[:, :10], sampled[:10])
    with pytest.raises(model_fit.FitError):
        model_fit.tracking(np.zeros_like(v), rate, acceleration, jerk, sampled)
    with pytest.raises(model_fit.FitError):
        model_fit.tracking(v, rate, acceleration, jerk, (v[0] - v[1]) + 1e-12 * (rate[0] - rate[1]))
    one = [np.concatenate([x[..., :20], x[..., :20]], axis=-1) for x in (v, rate, acceleration, jerk, sampled)]
    with pytest.raises(model_fit.FitError, match="two tones"):
        model_fit.tracking(*one)


def test_freeze_recovers_slope_terms():
    v, rate, acceleration, jerk, _ = tracking_samples(0.0, 0.0, 0.0)
    wanted = {"f1": 2e-11, "f2": 1e-10, "f3": -4e-19, "f4": 3e-27}

    def side(x, r, a):
        # what S3 adds, beside a gain error, an offset and a lag that the fit must leave alone
        return ((wanted["f1"] + wanted["f2"] * x**2) * r + wanted["f3"] * x * r**2 + wanted["f4"] * r**3
                + 1e-3 * x + 2e-4 - 5e-21 * a)

    alone = v[0] - v[1]
    held = alone - (side(v[0], rate[0], acceleration[0]) - side(v[1], rate[1], acceleration[1]))
    found = model_fit.freeze(v, rate, acceleration, jerk, alone, held)
    assert found == pytest.approx(wanted, rel=1e-4)


SETTLE = {"r10": 2e-4, "tau_cl": 1.0e-9, "vlin": 0.2, "slew": 2e8, "m1": 0.0, "m3": 0.0}


def slewing_amplifier(dv, tau, slew, t):
    """Error at time t of a single-pole amplifier with a slew limit, after a step dv from rest."""
    vlin = slew * tau
    slewing = max(0.0, (abs(dv) - vlin) / slew)
    return np.sign(dv) * min(abs(dv), vlin) * np.exp(-(t - slewing) / tau)


def settle_holds(levels, tau=1e-9, slew=2e8):
    early = np.array([slewing_amplifier(level, tau, slew, 10e-9) for level in levels])
    late = np.array([[slewing_amplifier(level, tau, slew, t) for t in (5e-9, 8e-9)] for level in levels])
    return early, late


def test_settling_recovers_a_slewing_amplifier():
    levels = np.array([0.45, -0.45])
    found = model_fit.settling(levels, *settle_holds(levels), slew=2e8)
    assert found["tau_cl"] == pytest.approx(1e-9, rel=1e-6)
    assert found["vlin"] == pytest.approx(0.2, rel=1e-6)
    assert found["r10"] == pytest.approx(np.exp(-10), rel=1e-6)


def test_settling_takes_a_hold_that_rings_through_zero():
    # residuals in uV of the planted fault s1n_wrong_cell at ff_hot: the second hold passes through
    # zero near 5 ns, but the residual of the two holds together falls
    levels = np.array([0.45, -0.45])
    late = np.array([[-9602.8e-6, -350.9e-6], [-70.9e-6, 942.4e-6]])
    found = model_fit.settling(levels, np.array([-144.7e-6, -150.1e-6]), late, slew=2e9)
    assert found["tau_cl"] == pytest.approx(3e-9 / np.log((9602.8 + 70.9) / (350.9 + 942.4)), rel=1e-6)


def test_settling_refuses_a_residual_that_grows():
    levels = np.array([0.45, -0.45])
    late = np.array([[1e-4, 2e-4], [-1e-4, -3e-4]])
    with pytest.raises(model_fit.FitError):
        model_fit.settling(levels, np.array([1e-4, 1e-4]), late, slew=2e9)


def test_model_residual_gives_the_amplifier_third_harmonic():
    # samples of a slew-limited amplifier 10 ns after each step from the reset level
    levels = np.array([0.45, -0.45])
    found = dict(model_fit.settling(levels, *settle_holds(levels, tau=1.6e-9), slew=2e8), m1=0.0, m3=0.0)
    sine = 0.4456 * np.sin(2 * np.pi * 61 * np.arange(128) / 128)
    amplifier = sine - np.array([slewing_amplifier(v, 1.6e-9, 2e8, 10e-9) for v in sine])
    model = sine - model_fit.settle_error(found, sine)

    def third(samples):
        spectrum = np.abs(np.fft.rfft(samples))
        return 20 * np.log10(spectrum[55] / spectrum[61])

    assert third(amplifier) < -80
    assert third(model) == pytest.approx(third(amplifier), abs=0.1)


def test_settling_rejects_rising_residual_and_missing_times():
    levels = np.array([0.45, -0.45])
    early, late = settle_holds(levels)
    with pytest.raises(model_fit.FitError):
        model_fit.settling(levels, early, late[:, ::-1], slew=2e8)
    with pytest.raises(model_fit.FitError):
        model_fit.settling(levels, early, late[:, :1], slew=2e8)
    with pytest.raises(model_fit.FitError):
        model_fit.settling(levels, early, late, slew=0.0)


def test_memory_recovers_odd_cubic():
    steps = np.array([0.25, 0.5, 0.9, -0.25, -0.5, -0.9])
    extra = 5e-5 * steps - 2.5e-4 * steps**3
    assert model_fit.memory(steps, extra) == pytest.approx({"m1": 5e-5, "m3": -2.5e-4}, abs=1e-12)


def test_memory_needs_two_step_sizes():
    with pytest.raises(model_fit.FitError):
        model_fit.memory([0.5, -0.5], [1e-5, -1e-5])


def test_pedestal_recovers_quintic():
    sampled = np.linspace(-0.48, 0.48, 16)
    gain = 0.9999
    params = dict(SETTLE, m1=5e-5, m3=-2.5e-4)
    wanted = [1e-3, -2e-4, 3e-4, -2e-3, 1e-4, 4e-3]
    target = gain * sampled + np.polynomial.polynomial.polyval(sampled, wanted)
    held = target - model_fit.settle_error(params, target) - np.r_[0.0, model_fit.memory_error(params, np.diff(target))]
    found = model_fit.pedestal(sampled, held, gain, params)
    assert [found[f"p{k}"] for k in range(6)] == pytest.approx(wanted, abs=2e-6)


def test_pedestal_rejects_narrow_ramp():
    sampled = np.linspace(-0.1, 0.1, 40)
    with pytest.raises(model_fit.FitError):
        model_fit.pedestal(sampled, sampled, 1.0, SETTLE)


def test_feedthrough_in_phase_and_quadrature():
    time = np.arange(0, 5 / FREQUENCY, 20e-12)
    into = 0.5 * np.sin(OMEGA * time)
    out = 1e-4 * np.sin(OMEGA * time) + 3e-4 * np.cos(OMEGA * time) + 0.2
    found = model_fit.feedthrough(time, into, out, FREQUENCY)
    assert found["ft_in"] == pytest.approx(2e-4, abs=1e-9)
    assert found["ft_quad"] == pytest.approx(6e-4, abs=1e-9)
