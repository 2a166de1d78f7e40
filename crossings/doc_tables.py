"""Types out the "Every figure" tables of doc/crossings.rst: python3 crossings/doc_tables.py build/crossings/figures.csv"""

import csv
import sys
from collections import OrderedDict

CROSSINGS = ["ss_hot_1v71", "ff_hot_1v71", "ff_cold_1v89", "ss_cold_rc_low", "ff_hot_rc_high"]


def main():
    tables = OrderedDict()
    for record in csv.DictReader(open(sys.argv[1])):
        if record["figure"].startswith("row ") or record["figure"] == "run":
            continue
        name = record["figure"] + (f" ({record['where']})" if record["where"] else "")
        tables.setdefault(record["bench"], OrderedDict()).setdefault(name, {})[record["crossing"]] = record["value"]

    header = ", ".join(f'"{crossing}"' for crossing in CROSSINGS)
    for bench, figures in tables.items():
        print(f"{bench}\n{'~' * len(bench)}\n\n.. csv-table::\n   :header: \"Figure\", {header}\n")
        for name, values in figures.items():
            print(f'   "{name}", ' + ", ".join(values.get(crossing, "") for crossing in CROSSINGS))
        print()


if __name__ == "__main__":
    main()
