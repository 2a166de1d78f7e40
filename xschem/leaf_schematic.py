"""Types out leaf-cell xschem schematics from a device list."""

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
PINS = {"n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
        "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}}
JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')


def schematic(ports, devices, notes=(), source=""):
    """ports: [(kind, name)], kind in ipin/opin/iopin. devices: [(name, model, w, l, nf, d, g, s, b)] or a
    group label (a string), which starts a new row headed by that text."""
    lines = [HEADER.rstrip("\n")]
    if source:
        lines.append(f"T {{typed out by {source}, not edited by hand}} 50 -60 0 0 0.3 0.3 {{}}")
    for index, (kind, name) in enumerate(ports):
        lines.append(f"C {{devices/{kind}.sym}} 50 {50 + 30 * index} 0 0 {{name=p{index + 1} lab={name}}}")
    label = 0
    columns = 8
    row, column = -1, columns
    for device in devices:
        if isinstance(device, str):
            row, column = row + 1, 0
            lines.append(f"T {{{device}}} 280 {300 * row + 200} 0 0 0.3 0.3 {{}}")
            continue
        if column == columns:
            row, column = row + 1, 0
        name, model, w, l, nf, d, g, s, b = device
        x, y = 300 + 300 * column, 300 + 300 * row
        column += 1
        kind = model[0]
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} W={w:g} L={l:g} nf={nf} mult=1 "
                     f"model={model} spiceprefix=X\n{JUNCTIONS}}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = PINS[kind][pin]
            label += 1
            flip = 0 if pin == "g" else 1
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
    for text, x, y in notes:
        lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"
