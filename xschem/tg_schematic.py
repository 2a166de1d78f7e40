"""Types out xschem/tg_in.sch, tg_fb.sch, tg_rst.sch and tg_cm.sch: python3 xschem/tg_schematic.py [FOLDER]"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from leaf_schematic import schematic

SIZES = {
    "tg_in": (88, 0.35, 11, 108, 0.35, 12,
              "S1, 45 ohm at vcm (tt). Sized by the simulated tracking HD3 with a 100 ohm source, not by equal Ron:",
              "the channel charge of the gates adds to the Ron(v) error, and Wp = 1.25 Wn at L 0.35 balances the two at every corner."),
    "tg_fb": (32, 0.15, 4, 64, 0.35, 8, "S2. About 70 ohm at vcm, tt, small against the hold time constant.", ""),
    "tg_rst": (24, 0.15, 4, 24, 0.35, 4, "S3. Both terminals at vcm, about 110 ohm at tt.", ""),
    "tg_cm": (16, 0.15, 2, 32, 0.35, 4, "CMFB and next-stage switch, about 140 ohm at vcm, tt.", ""),
}
PORTS = [("iopin", "a"), ("iopin", "b"), ("ipin", "en"), ("ipin", "enb"), ("iopin", "vdd"), ("iopin", "vss")]

def write(cell, folder):
    wn, ln, nfn, wp, lp, nfp, note, more = SIZES[cell]
    devices = [("M1", "nfet_01v8_lvt", wn, ln, nfn, "a", "en", "b", "vss"),
               ("M2", "pfet_01v8_lvt", wp, lp, nfp, "a", "enb", "b", "vdd")]
    notes = [(note, 300, 150), (more, 300, 180)] if more else [(note, 300, 150)]
    open(f"{folder}/{cell}.sch", "w").write(schematic(PORTS, devices, notes, "xschem/tg_schematic.py"))

if __name__ == "__main__":
    for cell in SIZES:
        write(cell, sys.argv[1] if len(sys.argv) > 1 else HERE)
