import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
FAULTS = os.path.join(ROOT, "tests", "faults")


def check(folder):
    """Compiles the model with its check testbench in folder and runs it."""
    binary = os.path.join(folder, "check.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, os.path.join(folder, "model", "comtrah.sv"),
                               os.path.join(ROOT, "model", "check_tb.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)


def copy(tmp_path):
    shutil.copytree(os.path.join(ROOT, "model"), tmp_path / "model")
    return tmp_path


def test_model_matches_hand_values(tmp_path):
    done = check(str(copy(tmp_path)))
    assert done.returncode == 0, done.stdout
    assert "FAIL" not in done.stdout
    assert done.stdout.count("ok ") == 6 and "PASS" in done.stdout


@pytest.mark.parametrize("fault", ["model_residual_sign.patch", "model_held_unknown.patch"])
def test_check_catches_planted_bug(tmp_path, fault):
    folder = copy(tmp_path)
    with open(os.path.join(FAULTS, fault)) as handle:
        patched = subprocess.run(["patch", "-p1", "-s"], stdin=handle, cwd=folder, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    done = check(str(folder))
    assert done.returncode != 0
    assert "FAIL" in done.stdout and "PASS" not in done.stdout
