import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("loop", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def ota_lines(text):
    body = text.split(".subckt ota")[1].split(".ends ota")[0]
    return [line.split() for line in body.split("\n")[1:] if line.strip()]


def test_schematic_flattened_and_split():
    schematic = (CASES / "loop_schematic.spice").read_text()
    lines = ota_lines(loop.split_netlist(schematic, schematic))
    drives = [words for words in lines if "gnp_drive" in words or "gnn_drive" in words]
    assert sorted(words[0] for words in drives) == ["Xxbn_M5", "Xxbn_M6"]
    assert all(words[2] == "cmfb_gate" for words in lines if words[0] in ("XM9", "XM10"))

    # the booster's own sense gate stays on the load side
    sense = next(words for words in lines if words[0] == "Xxbn_M13")
    assert sense[2] == "gnp"


def test_extracted_split_by_either_diffusion():
    schematic = (CASES / "loop_schematic.spice").read_text()
    lines = ota_lines(loop.split_netlist((CASES / "loop_extracted.spice").read_text(), schematic))
    named = {words[0]: words for words in lines}
    assert named["X4"][3] == "gnp_drive" and named["X4"][1] == "xbn_foldp"
    assert named["X5"][1] == "gnn_drive"
    assert [named[k][2] for k in ("X1", "X2", "X3")] == ["cmfb_gate"] * 3
    assert named["X6"][2] == "gnp" and named["X0"][2] == "gnp"
    assert named["C0"] == ["C0", "gnp", "vss", "1.5f"]


def test_missing_finger_stops():
    schematic = (CASES / "loop_schematic.spice").read_text()
    extracted = (CASES / "loop_extracted.spice").read_text().replace("X3 sinkn cmfb vss vss sky130_fd_pr__nfet_01v8 w=62 l=0.5\n", "")
    with pytest.raises(SystemExit):
        loop.split_netlist(extracted, schematic)
