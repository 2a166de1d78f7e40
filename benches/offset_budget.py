"""Output offset budget of ota by device, from a noise run folder of signoff sim:
python3 benches/offset_budget.py build/budget/tt/spec/noise/tt"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from comtrah import ngspice  # noqa: E402

# threshold mismatch of one device, sigma times sqrt(W L) in mV um (sw_mm_vth0 of the kit's continuous models)
PELGROM = {"nfet_01v8": 3.356, "nfet_01v8_lvt": 5.456, "pfet_01v8": 5.856, "pfet_01v8_lvt": 10.89}
PLACES = {"ota": "xdut", "boost_n": "xdut.xbn", "boost_p": "xdut.xbp", "cmfb": "xdut.xcm"}
STEP = 1e-3


def devices(cells):
    found = []
    for name, place in PLACES.items():
        body = re.search(rf"^\.subckt {name} .*?\n(.*?)^\.ends", cells, re.S | re.M).group(1)
        for line in body.splitlines():
            match = re.match(r"(XM\w+) \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) l=([\d.]+) w=([\d.]+)", line)
            if match and match.group(2) in PELGROM:
                device, model, length, width = match.groups()
                found.append((f"{place}.{device.lower()}", model, float(width), float(length)))
    return found


def control(found):
    lines = [".control", "set num_threads=1", "op", "let x0 = v(xp) - v(xn)", "set x0 = $&x0"]
    for index, (path, model, _, _) in enumerate(found):
        delvto = f"@m.{path}.msky130_fd_pr__{model}[delvto]"
        lines += [f"let d0 = {delvto}", "set d0 = $&d0", f"let d1 = d0 + {STEP}", "set d1 = $&d1",
                  f"alter {delvto} = $d1", "op", f"let s{index} = v(xp) - v(xn) - $x0", f"print s{index}",
                  f"alter {delvto} = $d0"]
    lines += ["alter @vmp[acmag] = 0.5", "alter @vmn[acmag] = 0.5", "alter @vmn[acphase] = 180", "ac lin 1 1meg 1meg",
              "let beta = abs(v(xp) - v(xn))/abs(v(outp) - v(outn))", "print beta", ".endc"]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    source = Path(sys.argv[1])
    deck, cells = source / "run.sp", source / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        sys.exit(f"error: {source} holds no run.sp and cells.spice of a noise run")
    found = devices(cells.read_text())
    if not found:
        sys.exit(f"error: no ota devices in {cells}")

    # the noise deck's hold fixture, with a sensitivity run in place of its control section
    folder = source.parent / (source.name + "_offset_budget")
    folder.mkdir(exist_ok=True)
    for netlist in source.glob("*.spice"):
        (folder / netlist.name).write_text(netlist.read_text())
    text = deck.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0")
    text = re.sub(r"^\.control.*?^\.endc", lambda _: control(found), text, flags=re.S | re.M)

    # signoff's start-up file, so that the run sees the same simulator settings
    os.environ["SPICE_USERINIT_DIR"] = str(source.parents[2] / "spice")
    try:
        log = ngspice.run(folder.resolve(), "run", text)
        beta = ngspice.printed(log, ["beta"], "the sensitivity run")["beta"]
        gains = ngspice.printed(log, [f"s{index}" for index in range(len(found))], "the sensitivity run")
    except ngspice.SimulationError as error:
        sys.exit(f"error: {error}, see {folder / 'run.log'}")

    rows = []
    for index, (path, model, width, length) in enumerate(found):
        gain = gains[f"s{index}"] / STEP
        sigma_vt = PELGROM[model] / math.sqrt(width * length)
        rows.append((abs(gain) * sigma_vt, path, model, width, length, gain, sigma_vt))
    rows.sort(reverse=True)

    total = math.sqrt(sum(row[0] ** 2 for row in rows))
    print(f"beta {beta:.4f}")
    print(f"input-referred sigma {total:.3f} mV, output sigma {total / beta:.3f} mV")
    print(f"{'device':24} {'model':14} {'W':>7} {'L':>5} {'dVx/dVt':>8} {'sigma Vt':>9} {'input':>7} {'output':>7}")
    for share, path, model, width, length, gain, sigma_vt in rows:
        if share >= 0.01:
            print(f"{path:24} {model:14} {width:7g} {length:5g} {gain:+8.4f} {sigma_vt:8.3f}  {share:7.3f} {share / beta:7.3f}")


if __name__ == "__main__":
    main()
