import os
import subprocess
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")


def run(tmp_path, *arguments):
    """The command as a tester runs it, from an empty folder, with the project on the path."""
    environment = dict(os.environ, PYTHONPATH=ROOT, PYTHONDONTWRITEBYTECODE="1")
    cases_before = sorted(os.listdir(CASES))
    done = subprocess.run([sys.executable, "-m", "comtrah.trim", *arguments], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert os.listdir(tmp_path) == [], "the command wrote a file in its working folder"
    assert sorted(os.listdir(CASES)) == cases_before, "the command wrote a file beside its input"
    return done


def case(name):
    return os.path.join(CASES, name)


def printed(done):
    lines = done.stdout.strip().split("\n")
    assert len(lines) == 2 and done.stderr == ""
    values = dict(line.split(" = ") for line in lines)
    return int(values["code"]), float(values["error_pct"])


# good files: code and error worked out by hand from each file's rows
@pytest.mark.parametrize("name, code, error", [
    ("trim_typical.csv", 8, -0.105),             # 19.979 uA at code 8, 21.065 at code 9
    ("trim_typical_reversed.csv", 8, -0.105),    # same readings, rows from code 15 down
    ("trim_tight.csv", 9, 1.5),                  # 20.300 uA at code 9 beats 19.205 at code 8
    ("trim_fast_first.csv", 0, -0.34),           # 19.932 uA at the first code
    ("trim_slow_last.csv", 15, 0.005),           # 20.001 uA at the last code
])
def test_good_file(tmp_path, name, code, error):
    done = run(tmp_path, case(name))
    assert done.returncode == 0
    assert printed(done) == (code, pytest.approx(error, abs=5e-4))


def test_relative_path_from_the_project_root(tmp_path):
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    done = subprocess.run([sys.executable, "-m", "comtrah.trim", "tests/cases/trim_tight.csv"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)
    assert done.returncode == 0
    assert printed(done) == (9, pytest.approx(1.5, abs=5e-4))


def test_help_goes_to_stdout(tmp_path):
    done = run(tmp_path, "--help")
    assert done.returncode == 0 and "READINGS.csv" in done.stdout and done.stderr == ""


# bad inputs: status 2, nothing on stdout, one line on stderr naming the file and the problem
@pytest.mark.parametrize("name, problem", [
    ("trim_missing_code.csv", "no reading for code 6"),             # code 6 left out
    ("trim_truncated.csv", "no reading for code 12, 13, 14, 15"),   # file ends after code 11
    ("trim_cut_mid_line.csv", "line 16 is not a code and a current"),  # last line cut after "14,"
    ("trim_repeated_code.csv", "code 4 appears twice"),             # a second row for code 4
    ("trim_not_numeric.csv", "line 11 is not a code and a current"),  # code 9 reads "n/a"
    ("trim_garbled.csv", "line 7 is not a code and a current"),     # code 5 reads "1.7l90"
    ("trim_zero_reading.csv", "code 13 reads 0.0 uA"),              # dead reading
    ("trim_negative_reading.csv", "code 3 reads -15.661 uA"),       # current of the wrong sign
    ("trim_wrong_header.csv", "the first line must be 'code,ibias_test_ua'"),  # second column misnamed
    ("trim_no_header.csv", "the first line must be 'code,ibias_test_ua'"),     # readings with no header
    ("trim_empty.csv", "the first line must be 'code,ibias_test_ua'"),         # empty file
    ("trim_absent.csv", "No such file or directory"),               # no such file in tests/cases
])
def test_bad_file(tmp_path, name, problem):
    done = run(tmp_path, case(name))
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.count("\n") == 1
    assert done.stderr.startswith(f"trim: {case(name)}: ")
    assert problem in done.stderr


def test_folder_instead_of_file(tmp_path):
    # the working folder itself, which the command must not read as a file
    done = run(tmp_path, str(tmp_path))
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and str(tmp_path) in done.stderr


@pytest.mark.parametrize("arguments", [(), (case("trim_typical.csv"), case("trim_tight.csv"))])
def test_wrong_argument_count(tmp_path, arguments):
    # no file, or two, gives the usage line
    done = run(tmp_path, *arguments)
    assert done.returncode == 2 and done.stdout == ""
    assert done.stderr.count("\n") == 1 and "usage: python3 -m comtrah.trim READINGS.csv" in done.stderr
