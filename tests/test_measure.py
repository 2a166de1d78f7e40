import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import measure, spectrum, waveform

CASES = os.path.join(os.path.dirname(__file__), "cases")
LEVEL = 0.9


def case(name):
    return os.path.join(CASES, name)


def expected_error_mv(tau, step=0.5):
    return step * math.exp(-10e-9 / tau) * 1e3


def test_settling_known_time_constant():
    result = measure.settle(case("settle_tau1n2.txt"), LEVEL)
    assert result["error_mv"] == pytest.approx(expected_error_mv(1.2e-9), rel=0.02)
    assert result["rise_error_mv"] < 0 < result["fall_error_mv"]


def test_settling_twice_the_time_constant_is_far_worse():
    result = measure.settle(case("settle_tau2n4.txt"), LEVEL)
    assert result["error_mv"] == pytest.approx(expected_error_mv(2.4e-9), rel=0.02)


def test_settling_negative_first_step():
    result = measure.settle(case("settle_negative.txt"), LEVEL)
    assert result["error_mv"] == pytest.approx(expected_error_mv(1.2e-9), rel=0.02)
    assert result["rise_error_mv"] > 0 > result["fall_error_mv"]


def test_settling_measures_from_the_falling_edge():
    columns = waveform.read(case("settle_tau1n2.txt"), ["time", "v(clk)", "vd"])
    inverted = 1.8 - columns["v(clk)"]
    with pytest.raises(waveform.WaveformError):
        measure.settling.hold_errors(columns["time"], inverted, columns["vd"], LEVEL)


def test_settling_truncated_file_fails():
    with pytest.raises(waveform.WaveformError):
        measure.settle(case("settle_truncated.txt"), LEVEL)


def test_sfdr_third_harmonic():
    result = measure.sfdr(case("sine_hd3_65.txt"), LEVEL)
    assert result["sfdr_db"] == pytest.approx(65.0, abs=0.05)
    assert result["spur_bin"] == 55
    assert result["amplitude"] == pytest.approx(0.5 * 10 ** (-1 / 20), rel=1e-3)


def test_sfdr_output_offset():
    assert measure.sfdr(case("sine_hd3_65.txt"), LEVEL)["offset_mv"] == pytest.approx(0, abs=1e-6)
    assert measure.sfdr(case("sine_offset_3mv.txt"), LEVEL)["offset_mv"] == pytest.approx(3.0, abs=1e-6)


def test_sfdr_second_harmonic():
    result = measure.sfdr(case("sine_hd2_58.txt"), LEVEL)
    assert result["sfdr_db"] == pytest.approx(58.0, abs=0.05)
    assert result["spur_bin"] == 6
    assert result["thd_db"] == pytest.approx(10 * math.log10(10 ** -5.8 + 10 ** -7.0), abs=0.05)


def test_sfdr_garbled_file_fails():
    with pytest.raises(waveform.WaveformError):
        measure.sfdr(case("sine_garbled.txt"), LEVEL)


def test_sfdr_needs_every_hold():
    with pytest.raises(waveform.WaveformError):
        measure.sfdr(case("sine_hd3_65.txt"), LEVEL, warmup=17)


def test_spectrum_refuses_incoherent_record():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(np.sin(np.arange(128)), 64)


def test_feedthrough_known_ratio():
    result = measure.feedthrough(case("feedthrough_70.txt"), 100e-9)
    assert result["ft_db"] == pytest.approx(-70.0, abs=0.05)


def test_missing_file_fails():
    with pytest.raises(waveform.WaveformError):
        measure.settle(case("no_such_record.txt"), LEVEL)


@pytest.mark.parametrize("name", ["settle_slow_first.txt", "settle_slow_last.txt"])
def test_settling_worst_in_either_order(name):
    result = measure.settle(case(name), LEVEL)
    assert result["error_mv"] == pytest.approx(expected_error_mv(2.4e-9), rel=0.02)
