"""Types out xschem/tg_in.sch, tg_fb.sch, tg_rst.sch and tg_cm.sch: python3 xschem/tg_schematic.py [FOLDER]"""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from leaf_schematic import schematic

LVT = ("nfet_01v8_lvt", "pfet_01v8_lvt")
SIZES = {
    # S1 uses a native NMOS, because at 1.71 V and 0 C the body effect cuts off an LVT NMOS near mid-rail
    # while the LVT PMOS is still weak, and no LVT sizing removes that Ron peak. Both lengths are the
    # minimum of their device. Wn gives about 48 ohm at vcm at every corner, and Wp = Wn/3 balances the
    # tracking HD3 at the two ends of the input common-mode range.
    "tg_in": (("nfet_03v3_nvt", "pfet_01v8_lvt"), 48, 0.5, 6, 16, 0.35, 2,
              "S1, native NMOS and LVT PMOS, about 48 ohm at vcm at every corner. Sized by the tracking HD3 and HD5",
              "through 100 ohm onto Cs with the input common mode at vcm and vcm +/- 0.1 V (switch design run)."),
    "tg_fb": (LVT, 32, 0.15, 4, 64, 0.35, 8, "S2. About 70 ohm at vcm, tt, small against the hold time constant.", ""),
    "tg_rst": (LVT, 24, 0.15, 4, 24, 0.35, 4, "S3. Both terminals at vcm, about 110 ohm at tt.", ""),
    "tg_cm": (LVT, 16, 0.15, 2, 32, 0.35, 4, "CMFB and next-stage switch, about 140 ohm at vcm, tt.", ""),
}
PORTS = [("iopin", "a"), ("iopin", "b"), ("ipin", "en"), ("ipin", "enb"), ("iopin", "vdd"), ("iopin", "vss")]

def write(cell, folder):
    (nmodel, pmodel), wn, ln, nfn, wp, lp, nfp, note, more = SIZES[cell]
    devices = [("M1", nmodel, wn, ln, nfn, "a", "en", "b", "vss"),
               ("M2", pmodel, wp, lp, nfp, "a", "enb", "b", "vdd")]
    notes = [(note, 300, 150), (more, 300, 180)] if more else [(note, 300, 150)]
    open(f"{folder}/{cell}.sch", "w").write(schematic(PORTS, devices, notes, "xschem/tg_schematic.py"))

if __name__ == "__main__":
    for cell in SIZES:
        write(cell, sys.argv[1] if len(sys.argv) > 1 else HERE)
