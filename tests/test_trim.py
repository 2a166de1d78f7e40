import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import trim

CASES = os.path.join(os.path.dirname(__file__), "cases")


def readings(name):
    return trim.read_readings(os.path.join(CASES, name))


def test_typical_picks_nominal_code():
    assert trim.pick_code(readings("trim_typical.csv")) == 8


def test_row_order_does_not_matter():
    forward = readings("trim_typical.csv")
    backward = readings("trim_typical_reversed.csv")
    assert np.array_equal(forward, backward)
    assert trim.pick_code(backward) == 8


def test_answer_in_first_row():
    assert trim.pick_code(readings("trim_fast_first.csv")) == 0


def test_answer_in_last_row():
    assert trim.pick_code(readings("trim_slow_last.csv")) == 15


def test_tight_case():
    # 20.30 uA at code 9 and 19.205 uA at code 8: a target off by 2, a signed search or an index shift each lands elsewhere
    values = readings("trim_tight.csv")
    code = trim.pick_code(values)
    assert code == 9
    assert trim.error_pct(values[code]) == pytest.approx(1.5, abs=1e-9)
    assert trim.error_pct(values[8]) == pytest.approx(-3.975, abs=1e-9)


def test_tie_goes_to_lower_code():
    values = np.linspace(10.0, 40.0, trim.CODES)
    values[4], values[5] = 19.0, 21.0
    assert trim.pick_code(values) == 4


def test_drift_sign_and_scale():
    assert trim.drift_pct(17.5, 24.0, 20.0) == pytest.approx(32.5)
    assert trim.drift_pct(24.0, 17.5, 20.0) == pytest.approx(-32.5)


def test_largest_step():
    values = 20.0 * 1.05 ** np.arange(trim.CODES)
    values[15] = values[14] * 1.07
    assert trim.largest_step_pct(values) == pytest.approx(7.0)


def test_truncated_file_fails():
    with pytest.raises(trim.TrimError, match="no reading for code 12"):
        readings("trim_truncated.csv")


def test_garbled_file_fails():
    with pytest.raises(trim.TrimError, match="line 7"):
        readings("trim_garbled.csv")


def test_missing_file_fails():
    with pytest.raises(trim.TrimError):
        readings("trim_absent.csv")


def test_duplicate_code_fails(tmp_path):
    path = tmp_path / "duplicate.csv"
    path.write_text("code,ibias_test_ua\n" + "".join(f"{code},{20 + code}\n" for code in range(15)) + "3,21.0\n")
    with pytest.raises(trim.TrimError, match="code 3 appears twice"):
        trim.read_readings(path)


def test_dead_reading_fails(tmp_path):
    path = tmp_path / "dead.csv"
    path.write_text("code,ibias_test_ua\n" + "".join(f"{code},{0.0 if code == 6 else 20.0}\n" for code in range(16)))
    with pytest.raises(trim.TrimError, match="code 6 reads 0"):
        trim.read_readings(path)


def test_round_trip(tmp_path):
    path = tmp_path / "readings.csv"
    values = readings("trim_typical.csv")
    trim.write_readings(path, values)
    assert np.allclose(trim.read_readings(path), values)
