import re
import subprocess
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|failed!|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def run(folder, name, text):
    """Writes name.sp in folder, runs ngspice on it there and returns its log, which is kept as name.log.
    A non-zero exit or any error line in the log raises SimulationError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, name, done.returncode)
    return log


def check(log, name, returncode=0):
    problems = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if returncode or problems:
        raise SimulationError(f"ngspice failed in {name} (exit {returncode}): {(problems or ['no message'])[0]}")


def printed(log, names, name):
    """The last value that the log prints under each name, as 'name = number'."""
    values = {}
    for key in names:
        found = re.findall(rf"^{re.escape(key)}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise SimulationError(f"{name} printed no {key}")
        try:
            values[key] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} printed {key} = {found[-1]}, not a number") from None
    return values
