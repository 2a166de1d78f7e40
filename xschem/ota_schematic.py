"""Types out the OTA schematics (ota, boost_n, boost_p, cmfb) from the device tables in ota_sizes.py."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import ota_sizes as sizes

HEAD = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
MOS_PINS = {"n": [("d", 20, -30), ("g", -20, 0), ("s", 20, 30), ("b", 20, 0)],
            "p": [("s", 20, -30), ("g", -20, 0), ("d", 20, 30), ("b", 20, 0)]}


def schematic(cell):
    lines = [HEAD.rstrip("\n"), "T {typed out by xschem/ota_schematic.py from xschem/ota_sizes.py, not edited by hand} 40 -80 0 0 0.3 0.3 {}"]
    label = [0]

    def pin(x, y, net, right):
        label[0] += 1
        lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label[0]} lab={net}}}")

    for index, (kind, name) in enumerate(cell["ports"]):
        symbol = {"in": "ipin", "out": "opin", "io": "iopin"}[kind]
        lines.append(f"C {{devices/{symbol}.sym}} 40 {40 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    columns = 6
    for index, item in enumerate(cell["items"]):
        x = 400 + 420 * (index % columns)
        y = 200 + 320 * (index // columns)
        kind = item[0]
        if kind in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"):
            _, name, w, l, nf, nets, note = item
            lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} nf={nf} mult=1 "
                         f"model={kind} spiceprefix=X\n{JUNCTIONS}}}")
            named = dict(zip("dgsb", nets.split()))
            for terminal, dx, dy in MOS_PINS[kind[0]]:
                pin(x + dx, y + dy, named[terminal], dx > 0)
        elif kind == "cap":
            _, name, w, l, nets, note = item
            lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
            top, bottom = nets.split()
            pin(x, y - 30, top, True)
            pin(x, y + 30, bottom, True)
        elif kind == "sub":
            _, name, symbol, nets, note = item
            lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name}}}")
            for position, net in enumerate(nets.split()):
                pin(x - 80, y - 100 + 20 * position, net, False)
        if note:
            lines.append(f"T {{{note}}} {x + 50} {y - 60} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(cell):
    ports = cell["ports"]
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"L 4 -60 -110 60 -110 {{}}", f"L 4 -60 {height - 110} 60 {height - 110} {{}}",
             f"L 4 -60 -110 -60 {height - 110} {{}}", f"L 4 60 -110 60 {height - 110} {{}}"]
    for position, (kind, name) in enumerate(ports):
        y = -100 + 20 * position
        direction = {"in": "in", "out": "out", "io": "inout"}[kind]
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{name}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -20 {height - 130} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@name}} -20 -130 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for name, cell in sizes.CELLS.items():
        open(f"{folder}/{name}.sch", "w").write(schematic(cell))
        if name != "ota":
            open(f"{folder}/{name}.sym", "w").write(symbol(cell))
