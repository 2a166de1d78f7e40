"""Types out xschem/clkgen.sch: python3 xschem/clkgen_schematic.py [FOLDER [TRACK_L HOLD_L]]"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from leaf_schematic import schematic

LOGIC_L = 0.15
DELAY_L = 0.35
TRACK_L = float(sys.argv[2]) if len(sys.argv) > 2 else 0.25
HOLD_L = float(sys.argv[3]) if len(sys.argv) > 3 else 0.45
LATCH1 = (1, 2)
LATCH2 = (2, 4)
devices = []

def fet(kind, d, g, s, w, l, nf=1):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    body = "vss" if kind == "n" else "vdd"
    devices.append([None, model, w, l, nf, d, g, s, body])

def inv(a, y, wn, wp, l=LOGIC_L, nf=1):
    fet("n", y, a, "vss", wn, l, nf)
    fet("p", y, a, "vdd", wp, l, 2 * nf if wp / nf > 8 else nf)

def nand(a, b, y, stack, wn, wp):
    fet("n", y, a, stack, wn, LOGIC_L)
    fet("n", stack, b, "vss", wn, LOGIC_L)
    fet("p", y, a, "vdd", wp, LOGIC_L)
    fet("p", y, b, "vdd", wp, LOGIC_L)

def latch(a, b, wn, wp):
    inv(a, b, wn, wp)
    inv(b, a, wn, wp)

def fingers(w):
    # a total width of 5 to 7 um split into fingers fails the ff model check at 70 C
    return 1 if w <= 7 else -(-w // 5)

def driver(name, source, source_bar, final, final_bar, head=2, tail=2):
    """source is active high, source_bar its inverse one stage earlier. final and final_bar are (wn, wp)."""
    devices.append(f"{name} and {name}b drivers, cross-coupled pairs align the two crossings")
    inv(source, f"{name}_comp1", tail, 2 * tail)
    inv(source_bar, f"{name}_true1", head, 2 * head)
    latch(f"{name}_true1", f"{name}_comp1", LATCH1[0], LATCH1[1])
    stage, stage_bar = max(2, round(sum(final) / 9)), max(2, round(sum(final_bar) / 9))
    inv(f"{name}_true1", f"{name}_true2", stage, 2 * stage, nf=fingers(stage))
    inv(f"{name}_comp1", f"{name}_comp2", stage_bar, 2 * stage_bar, nf=fingers(stage_bar))
    latch(f"{name}_true2", f"{name}_comp2", LATCH2[0], LATCH2[1])
    inv(f"{name}_true2", name, final[0], final[1], nf=fingers(final[0]))
    inv(f"{name}_comp2", f"{name}b", final_bar[0], final_bar[1], nf=fingers(final_bar[0]))

def chain(start, names, wn, wp, l):
    previous = start
    for node in names:
        inv(previous, node, wn, wp, l)
        previous = node

devices.append("input inverter")
inv("clk", "clk_bar", 2, 4)

devices.append("non-overlap core")
nand("clk", "hold_off", "track_bar", "track_stack", 2, 2)
nand("clk_bar", "track_off", "hold_bar", "hold_stack", 2, 2)

devices.append("track delay, p1a tap early, p1 tap late")
inv("track_bar", "track_early", 1, 2)
chain("track_early", ["track_delay1", "track_late"], 1, 2, TRACK_L)
inv("track_late", "track_off", 1, 2)

devices.append("hold delay, p2a falls with the early tap and rises after p2")
inv("hold_bar", "hold_early", 1, 2)
chain("hold_early", ["hold_delay1", "hold_late"], 1, 2, HOLD_L)
chain("hold_late", ["hold_off_delay1", "hold_off_delay2", "hold_off"], 1, 2, DELAY_L)
nand("hold_early", "p2_true1", "hold_advanced_bar", "hold_advanced_stack", 1, 1)
inv("hold_advanced_bar", "hold_advanced", 1, 2)

driver("p1a", "track_early", "track_bar", (7, 11), (8, 16), tail=1)
driver("p1", "track_late", "track_delay1", (20, 50), (40, 80), head=1, tail=1.5)
driver("p2", "hold_late", "hold_delay1", (12, 16), (36, 72))
driver("p2a", "hold_advanced", "hold_advanced_bar", (3, 6), (8, 16), head=4)

number = 0
for device in devices:
    if not isinstance(device, str):
        number += 1
        device[0] = f"M{number}"

PORTS = [("ipin", "clk"), ("opin", "p1"), ("opin", "p1b"), ("opin", "p1a"), ("opin", "p1ab"),
         ("opin", "p2"), ("opin", "p2b"), ("opin", "p2a"), ("opin", "p2ab"), ("iopin", "vdd"), ("iopin", "vss")]
folder = sys.argv[1] if len(sys.argv) > 1 else HERE
open(f"{folder}/clkgen.sch", "w").write(schematic(PORTS, devices, source="xschem/clkgen_schematic.py"))
