import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import measure

folder = os.environ.get("SIGNOFF_DIR", ".")
level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2

cycles = int(float(os.environ.get("SIGNOFF_CYCLES", "61")))

for name, value in measure.sfdr(os.path.join(folder, "sfdr.txt"), level, cycles=cycles).items():
    print(f"{name} = {value:.6g}")
