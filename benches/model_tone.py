import re
import sys
from pathlib import Path

FIGURES = ["cycles", "sfdr_transistor_db", "sfdr_db", "sfdr_difference_db", "transistor_hd3_dbc", "model_hd3_dbc",
           "transistor_hd5_dbc", "model_hd5_dbc"]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: model_tone.py RUN_FOLDER")
    logs = sorted(Path(sys.argv[1]).glob("spec/model/*/command.log"))
    if len(logs) != 1:
        sys.exit(f"model_tone: {len(logs)} model runs in {sys.argv[1]}, not one")
    text = logs[0].read_text()
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if not found:
            sys.exit(f"model_tone: {logs[0]} prints no {name}; the run failed")
        values[name] = float(found[-1])
    frequency = values["cycles"] / (128 * 25e-9) / 1e6
    print(f"{logs[0].parent.name}: {values['cycles']:.0f} cycles in 128 samples, {frequency:.2f} MHz")
    print(f"  transistors  sfdr {values['sfdr_transistor_db']:6.2f} dB  hd3 {values['transistor_hd3_dbc']:7.1f} dBc  "
          f"hd5 {values['transistor_hd5_dbc']:7.1f} dBc")
    print(f"  model        sfdr {values['sfdr_db']:6.2f} dB  hd3 {values['model_hd3_dbc']:7.1f} dBc  hd5 {values['model_hd5_dbc']:7.1f} dBc")
    print(f"  model minus transistors {values['sfdr_difference_db']:+.2f} dB")


if __name__ == "__main__":
    main()
