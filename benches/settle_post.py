import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import measure

folder = os.environ.get("SIGNOFF_DIR", ".")
level = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2

for name, value in measure.settle(os.path.join(folder, "settle.txt"), level).items():
    print(f"{name} = {value:.6g}")
