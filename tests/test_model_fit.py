import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import model_fit

FREQUENCY = 19.0625e6
OMEGA = 2 * np.pi * FREQUENCY


def test_tone_reads_amplitude_and_phase():
    time = np.arange(0, 4 / FREQUENCY, 20e-12)
    signal = 0.3 * np.cos(OMEGA * time) - 0.1 * np.sin(OMEGA * time) + 0.05 + 1e3 * time
    assert model_fit.tone(time, signal, FREQUENCY) == pytest.approx(complex(0.3, 0.1), abs=1e-9)


def test_tone_needs_two_periods():
    time = np.arange(0, 1.5 / FREQUENCY, 20e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.tone(time, np.cos(OMEGA * time), FREQUENCY)


def tracking_record(tau0, a1, a2, a4, periods=3):
    time = np.arange(0, periods / FREQUENCY, 5e-12)
    v = 0.2228 * np.cos(OMEGA * time)
    rate = -0.2228 * OMEGA * np.sin(OMEGA * time)
    error = tau0 * (1 + a1 * v + a2 * v**2 + a4 * v**4) * rate
    # a track gain error and a static bow, which the fit must leave alone
    sampled = 0.998 * v - 2e-4 * v**3 - error + 0.3
    return time, 0.9 + v, sampled


def test_tracking_recovers_tau():
    found = model_fit.tracking(*tracking_record(150e-12, 0.3, 1.5, -4.0))
    assert found["tau0"] == pytest.approx(150e-12, rel=1e-4)
    assert found["a1"] == pytest.approx(0.3, abs=2e-3)
    assert found["a2"] == pytest.approx(1.5, abs=2e-2)
    assert found["a4"] == pytest.approx(-4.0, abs=0.5)


def test_tracking_sign_of_curvature():
    assert model_fit.tracking(*tracking_record(150e-12, 0.0, -1.5, 0.0))["a2"] == pytest.approx(-1.5, abs=2e-2)


def test_tracking_rejects_short_and_flat_records():
    time, vin, sampled = tracking_record(150e-12, 0, 0, 0)
    with pytest.raises(model_fit.FitError):
        model_fit.tracking(time[:50], vin[:50], sampled[:50])
    with pytest.raises(model_fit.FitError):
        model_fit.tracking(time, np.full_like(vin, 0.9), sampled)
    with pytest.raises(model_fit.FitError):
        model_fit.tracking(time, vin, vin + 0.3)


SETTLE = {"r10": 2e-4, "tau_cl": 1.0e-9, "vlin": 0.2, "slew": 2e8}


def settle_steps(params):
    steps = np.array([0.1, -0.1, 0.25, -0.25, 0.5, -0.5])
    early = model_fit.settle_error(params, steps)
    late = np.column_stack([early * np.exp(5e-9 / params["tau_cl"]), early * np.exp(2e-9 / params["tau_cl"])])
    return steps, early, late


def test_settling_recovers_slewing():
    found = model_fit.settling(*settle_steps(SETTLE))
    assert found["r10"] == pytest.approx(2e-4, rel=1e-6)
    assert found["tau_cl"] == pytest.approx(1e-9, rel=1e-6)
    assert found["vlin"] == pytest.approx(0.2, abs=1e-6)
    assert found["slew"] == pytest.approx(2e8, rel=1e-6)


def test_settling_without_slewing():
    linear = dict(SETTLE, vlin=1.0)
    found = model_fit.settling(*settle_steps(linear))
    assert found["vlin"] == 1.0
    assert found["r10"] == pytest.approx(2e-4, rel=1e-6)


def test_settling_rejects_rising_residual_and_missing_times():
    steps, early, late = settle_steps(SETTLE)
    with pytest.raises(model_fit.FitError):
        model_fit.settling(steps, early, late[:, ::-1])
    with pytest.raises(model_fit.FitError):
        model_fit.settling(steps, early, late[:, :1])


def test_pedestal_recovers_cubic():
    sampled = np.linspace(-0.48, 0.48, 40)
    gain = 0.9999
    target = gain * sampled + 1e-3 - 2e-4 * sampled + 3e-4 * sampled**2 - 2e-3 * sampled**3
    held = target - model_fit.settle_error(SETTLE, target)
    found = model_fit.pedestal(sampled, held, gain, SETTLE)
    assert [found[f"p{k}"] for k in range(4)] == pytest.approx([1e-3, -2e-4, 3e-4, -2e-3], abs=2e-6)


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
