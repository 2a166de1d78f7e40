import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from comtrah import measure

folder = os.environ.get("SIGNOFF_DIR", ".")
start = measure.WARMUP * measure.PERIOD + measure.PERIOD / 2 + 50e-9

for name, value in measure.feedthrough(os.path.join(folder, "feedthrough.txt"), start).items():
    print(f"{name} = {value:.6g}")
