import csv
import math
import sys

import numpy as np

TARGET_UA = 20.0
CODES = 16
NOMINAL_CODE = 8


class TrimError(ValueError):
    pass


def read_readings(path):
    """ibias_test current in uA for each code, indexed by code, from a CSV file with columns code and ibias_test_ua.

    Rows may come in any order, but every code from 0 to 15 must appear exactly once with a finite, positive reading.
    """
    # a spreadsheet may save the file with a byte-order mark, which utf-8-sig drops
    try:
        with open(path, newline="", encoding="utf-8-sig") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None
    except csv.Error as error:
        raise TrimError(f"{path}: not a CSV file ({error})") from None

    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows or [cell.strip().lower() for cell in rows[0]] != ["code", "ibias_test_ua"]:
        raise TrimError(f"{path}: the first line must be 'code,ibias_test_ua'")

    readings = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != 2:
            raise TrimError(f"{path}: line {number} has {len(row)} fields, not 2")
        try:
            code, value = int(row[0]), float(row[1])
        except ValueError:
            raise TrimError(f"{path}: line {number} is not a code and a current: {','.join(row)}") from None
        if not 0 <= code < CODES:
            raise TrimError(f"{path}: line {number} has code {code}, outside 0 to {CODES - 1}")
        if code in readings:
            raise TrimError(f"{path}: code {code} appears twice")
        if not math.isfinite(value) or value <= 0:
            raise TrimError(f"{path}: code {code} reads {value} uA, which no working bias gives")
        readings[code] = value

    missing = [code for code in range(CODES) if code not in readings]
    if missing:
        raise TrimError(f"{path}: no reading for code {', '.join(map(str, missing))}")
    return np.array([readings[code] for code in range(CODES)])


def write_readings(path, readings):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "ibias_test_ua"])
        for code, value in enumerate(readings):
            writer.writerow([code, f"{value:.6g}"])


def pick_code(readings, target=TARGET_UA):
    """The code whose reading lies nearest the target. A tie goes to the lower code."""
    readings = np.asarray(readings, dtype=float)
    if readings.shape != (CODES,) or not np.all(np.isfinite(readings)):
        raise TrimError(f"need {CODES} finite readings, got {readings.shape[0] if readings.ndim else 0}")
    return int(np.argmin(np.abs(readings - target)))


def error_pct(value, target=TARGET_UA):
    """Signed error of a current against the target, in percent."""
    return 100.0 * (value / target - 1.0)


def drift_pct(cold, hot, reference):
    """Change from the cold to the hot reading, relative to the reading at 27 C, in percent."""
    return 100.0 * (hot - cold) / reference


def largest_step_pct(readings):
    """Largest relative change between neighbouring codes, in percent."""
    readings = np.asarray(readings, dtype=float)
    return float(100.0 * np.max(np.abs(np.diff(readings)) / readings[:-1]))


USAGE = "usage: python3 -m comtrah.trim READINGS.csv"


def main(arguments=None):
    """Print the code picked from a tester's 16 readings and the error of the bias current at it."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(arguments) != 1 or arguments[0].startswith("-"):
        print(f"trim: give exactly one file of readings ({USAGE})", file=sys.stderr)
        return 2

    try:
        readings = read_readings(arguments[0])
        code = pick_code(readings)
    except TrimError as error:
        print("trim: " + " ".join(str(error).split()), file=sys.stderr)
        return 2

    print(f"code = {code}")
    print(f"error_pct = {error_pct(readings[code]):+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
