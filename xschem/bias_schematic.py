import sys

NMOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
PMOS_PINS = {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}
RES_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}

JUNCTIONS = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'"\n'
             'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'"\n'
             'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')

devices = []
ports = []


def mos(name, model, w, l, nf, d, g, s, b=None, note=None):
    body = b or ("vss" if model.startswith("nfet") else "vdd")
    devices.append((name, model, dict(W=w, L=l, nf=nf), dict(d=d, g=g, s=s, b=body), note))


def res(name, model, l, p, m, b="vss", note=None):
    devices.append((name, model, dict(L=l), dict(p=p, m=m, b=b), note))


def cap(name, w, l, top, bottom, note=None):
    devices.append((name, "cap_mim_m3_1", dict(W=w, L=l), dict(c0=top, c1=bottom), note))


def write(path, columns=10, pitch=260):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append("T {typed out by xschem/bias_schematic.py, not edited by hand} 40 -80 0 0 0.3 0.3 {}")
    for index, (kind, label) in enumerate(ports):
        lines.append(f"C {{devices/{kind}.sym}} 40 {40 + 30 * index} 0 0 {{name=p{index + 1} lab={label}}}")
    label_count = 0
    for index, (name, model, params, pins, note) in enumerate(devices):
        x = 300 + pitch * (index % columns)
        y = 300 + pitch * (index // columns)
        if model.startswith(("nfet", "pfet")):
            offsets = NMOS_PINS if model.startswith("nfet") else PMOS_PINS
            attributes = (f"name={name} W={params['W']} L={params['L']} nf={params['nf']} mult=1 model={model} spiceprefix=X\n"
                          + JUNCTIONS)
        elif model.startswith("cap"):
            offsets = CAP_PINS
            attributes = f"name={name} model={model} W={params['W']} L={params['L']} MF=1 spiceprefix=X"
        else:
            offsets = RES_PINS
            attributes = f"name={name} L={params['L']} model={model} spiceprefix=X mult=1"
        lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{attributes}}}")
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            label_count += 1
            flip = 1 if dx >= 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label_count} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 40} {y + 40} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as out:
        out.write("\n".join(lines) + "\n")


UNIT_L = 2.6
FIXED_L = 30.48
CASCODE_LEVEL_L = 53.0
PMOS_LEVEL_L = 52.0
PMOS_REF = ("pfet_01v8_lvt", 48, 6, 12)
MIRROR_NOTE = "lvt copy of M3, 20 uA, L 6 for matching"
SINK_NOTE = "copy of MNR and MNRC, 20 uA"

ports += [("ipin", "trim[3]"), ("ipin", "trim[2]"), ("ipin", "trim[1]"), ("ipin", "trim[0]"), ("iopin", "ibias_test"),
          ("opin", "vbn"), ("opin", "vbp"), ("opin", "vcn"), ("opin", "vcp"),
          ("iopin", "vdd"), ("iopin", "vss")]

# constant-gm core, K = 4
mos("M1", "nfet_01v8", 8, 8, 2, "ng", "ng", "vss", note="long and wide for 1.5 to 2 % untrimmed sigma")
mos("M2", "nfet_01v8", 32, 8, 8, "pg", "ng", "nr", note="K = 4")
mos("M3", *PMOS_REF, "pg", "pg", "vdd", note="lvt keeps Vds on M2 at 20 uA")
mos("M4", *PMOS_REF, "ng", "pg", "vdd", note="matches M3")

# rb and trim
for index in range(4):
    res(f"RF{index}", "res_high_po_5p73", FIXED_L, "nr" if index == 0 else f"rf{index}", f"rf{index + 1}" if index < 3 else "rb3",
        note="fixed part of rb, code 8 gives 20 uA at tt" if index == 0 else None)
segments = [("rb3", "rb2", 8), ("rb2", "rb1", 4), ("rb1", "rb0", 2), ("rb0", "vss", 1)]
for bit, (top, bottom, units) in zip((3, 2, 1, 0), segments):
    for unit in range(units):
        upper = top if unit == 0 else f"rb{bit}_{unit}"
        lower = bottom if unit == units - 1 else f"rb{bit}_{unit + 1}"
        note = "trim unit 215 ohm, top step under 7 %" if (bit, unit) == (0, 0) else None
        res(f"RT{bit}_{unit}", "res_high_po_5p73", UNIT_L, upper, lower, note=note)
switch_widths = {3: 32, 2: 60, 1: 120, 0: 240}
for bit, (top, bottom, units) in zip((3, 2, 1, 0), segments):
    width = switch_widths[bit]
    mos(f"MS{bit}", "nfet_01v8_lvt", width, 0.15, width // 5, top, f"trim[{bit}]", bottom, note="ron under 2 % of its segment at ss_cold")

# start-up
mos("MSP", "pfet_01v8", 0.42, 8, 1, "st", "ng", "vdd", note="nA once ng is up")
mos("MSN", "nfet_01v8", 1, 1, 1, "st", "ng", "vss", note="pulls st low while ng is off")
mos("MSK", "nfet_01v8", 1, 0.5, 1, "pg", "st", "vss", note="kicks pg low at power-up")

# nmos wide-swing reference
mos("M5", *PMOS_REF, "nb", "pg", "vdd", note=MIRROR_NOTE)
mos("MNR", "nfet_01v8", 40, 4, 8, "nx", "nb", "vss", note="reference current, trimmed to 20 uA")
mos("MNRC", "nfet_01v8", 20, 2, 4, "nb", "nbc", "nx", note="keeps MNR out of triode")
mos("M6", *PMOS_REF, "nbc", "pg", "vdd", note=MIRROR_NOTE)
mos("MND", "nfet_01v8", 4, 2, 1, "nbc", "nbc", "vss", note="1/5 of MNR W/L")

# test copy
mos("MT", "nfet_01v8", 40, 4, 8, "tx", "nb", "vss", note="same as MNR, differs by mismatch only")
mos("MTC", "nfet_01v8", 20, 2, 4, "ibias_test", "nbc", "tx", note="same as MNRC, pin 0.3 to 1.5 V")

# cascode gate vcn, replica source held at 0.25 V by rcn
mos("M9", *PMOS_REF, "vcn", "pg", "vdd", note=MIRROR_NOTE)
mos("MRCN", "nfet_01v8", 3, 0.15, 1, "vcn", "vcn", "cn", note="replica of the ota nmos cascodes")
res("RCN", "res_high_po_1p41", CASCODE_LEVEL_L, "cn", "vss", note="12.5 k, 0.25 V at 20 uA")

# nmos source replicas, drains held near 0.25 V by cascodes at vcn
mos("M7", *PMOS_REF, "vbn", "pg", "vdd", note=MIRROR_NOTE)
mos("MRNC", "nfet_01v8", 3, 0.15, 1, "vbn", "vcn", "bn", note="same as MRCN")
mos("MRN", "nfet_01v8", 4, 0.5, 1, "bn", "vbn", "vss", note="replica of the ota nmos sources")
cap("CBN", 22, 22, "vbn", "vss", note="1 pF against the cmfb refresh kick")

# cascode gate vcp, replica source held below vdd by rcp
mos("MK2", "nfet_01v8", 40, 4, 8, "k2", "nb", "vss", note=SINK_NOTE)
mos("MK2C", "nfet_01v8", 20, 2, 4, "vcp", "nbc", "k2", note=SINK_NOTE)
mos("MRCP", "pfet_01v8_lvt", 5, 0.35, 1, "vcp", "vcp", "cp", b="vdd", note="replica of the ota lvt pmos cascodes")
res("RCP", "res_high_po_1p41", PMOS_LEVEL_L, "vdd", "cp",
    note="12.3 k, 0.245 V at 20 uA. Set 5 mV under 0.25 V so that vcp holds 30 mV at ff_hot, where the reference runs 17 % high.")

# pmos source replica, drain held near vdd - 0.25 V by a cascode at vcp
mos("MK1", "nfet_01v8", 40, 4, 8, "k1", "nb", "vss", note=SINK_NOTE)
mos("MK1C", "nfet_01v8", 20, 2, 4, "vbp", "nbc", "k1", note=SINK_NOTE)
mos("MRPC", "pfet_01v8_lvt", 5, 0.35, 1, "vbp", "vcp", "bp", note="same as MRCP")
mos("MRP", "pfet_01v8", 6, 0.35, 1, "bp", "vbp", "vdd", note="replica of the ota pmos sources")

write(sys.argv[1] if len(sys.argv) > 1 else "bias.sch")
