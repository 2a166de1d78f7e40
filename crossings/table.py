import csv
import os
import re
import sys

FIGURES = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*): (\S+=.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
STATUS = re.compile(r"^exit status (\d+)$")
PROBLEM = re.compile(r"error|fail|abort|cannot|can't|no figure|not found|timed out", re.I)


def read_log(path):
    """Figures, row verdicts, problem lines and exit status of one signoff sim log."""
    figures, rows, problems, status = [], [], [], None
    with open(path) as handle:
        for line in handle:
            line = line.rstrip("\n")
            found = STATUS.match(line)
            if found:
                status = int(found.group(1))
                continue
            found = ROW.match(line)
            if found:
                rows.append((found.group(1), found.group(2), found.group(3)))
                continue
            found = FIGURES.match(line)
            if found:
                where = found.group(3).strip()
                for pair in found.group(4).split(", "):
                    name, _, value = pair.partition("=")
                    figures.append((where, name, value))
                continue
            if PROBLEM.search(line) and not line.startswith("Not a sign-off."):
                problems.append(line.strip())
    return figures, rows, problems, status


def main():
    folder, crossings, benches = sys.argv[1], sys.argv[2].split(), sys.argv[3].split()
    extra = [tuple(pair.split("/")) for pair in sys.argv[4].split()] if len(sys.argv) > 4 else []
    pairs = [(crossing, bench) for crossing in crossings for bench in benches] + extra
    lines = ["| Crossing | Testbench | Run | Figures | Rows |", "|---|---|---|---|---|"]
    records = []

    for crossing, bench in pairs:
        path = os.path.join(folder, "logs", crossing, f"{bench}.log")
        if not os.path.exists(path):
            lines.append(f"| {crossing} | {bench} | no log | | |")
            continue
        figures, rows, problems, status = read_log(path)

        # a run that stopped is a result, so its message goes in the table
        if problems or not figures:
            message = "; ".join(problems) or "no figure printed"
            run = f"stopped (exit {status}): {message}"
        elif any(not verdict.startswith("met") for _, verdict, _ in rows):
            run = f"finished (exit {status}), misses a row"
        else:
            run = f"finished (exit {status})"

        shown = [f"{where + ' ' if where else ''}{name}={value}" for where, name, value in figures]
        judged = [f"{name} {verdict}: {detail}" for name, verdict, detail in rows]
        lines.append(f"| {crossing} | {bench} | {run} | {'<br>'.join(shown)} | {'<br>'.join(judged)} |")
        records += [[crossing, bench, where, name, value] for where, name, value in figures]
        records += [[crossing, bench, "", f"row {name}", f"{verdict}: {detail}"] for name, verdict, detail in rows]
        if not run.startswith("finished (exit 0)"):
            records.append([crossing, bench, "", "run", run])

    with open(os.path.join(folder, "table.md"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, "figures.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["crossing", "bench", "where", "figure", "value"])
        writer.writerows(records)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
