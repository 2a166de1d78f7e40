import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import ngspice

LOG = """Circuit: * model bench
gain_db = 8.981e+01
beta = 0.51
gain_db = 8.982e+01
"""


def test_printed_takes_the_last_value():
    assert ngspice.printed(LOG, ["gain_db", "beta"], "ota_ac") == {"gain_db": 89.82, "beta": 0.51}


def test_printed_rejects_missing_and_garbled_values():
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(LOG, ["noise_uv"], "noise")
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("beta = nan(ind)x\n", ["beta"], "ota_ac")


def test_check_fails_on_an_error_line_or_exit_status():
    ngspice.check(LOG, "ota_ac")
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.check(LOG + "Error: no such vector v(x)\n", "ota_ac")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check(LOG, "ota_ac", returncode=1)
