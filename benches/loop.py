import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent

# probe sides, each (driver node, load node); the main probe sources vmp and vmn sit in the fixture
PROBES = {
    "main": (("outp_ota", "outp"), ("outn_ota", "outn")),
    "cm": (("cmfb", "xdut.cmfb_gate"),),
    "bn": (("xdut.gnp_drive", "xdut.gnp"), ("xdut.gnn_drive", "xdut.gnn")),
    "bp": (("xdut.gpp_drive", "xdut.gpp"), ("xdut.gpn_drive", "xdut.gpn")),
}
BOOSTER_OUTPUTS = ("gnp", "gnn", "gpp", "gpn")

# loop run: series sources, shunt current sources, phase of the n side for a differential run
LOOPS = [("main_dm", ("vmp", "vmn"), ("imainp", "imainn"), 180),
         ("cm_cm", ("vcmp",), ("icmp",), None),
         ("bn_dm", ("vbnp", "vbnn"), ("ibnp", "ibnn"), 180),
         ("bn_cm", ("vbnp", "vbnn"), ("ibnp", "ibnn"), None),
         ("bp_dm", ("vbpp", "vbpn"), ("ibpp", "ibpn"), 180),
         ("bp_cm", ("vbpp", "vbpn"), ("ibpp", "ibpn"), None)]


TOKEN = re.compile(r"[^\s'{]*(?:'[^']*'|\{[^}]*\})\S*|\S+")


def cells(text):
    """Subcircuits of a netlist: name to (ports, body lines), continuation lines joined."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, name = {}, None
    for line in joined:
        words = TOKEN.findall(line)
        if words and words[0].lower() in (".subckt", "**.subckt"):
            name = words[1].lower()
            found[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words and words[0].lower() in (".ends", "**.ends"):
            name = None
        elif name and words and not words[0].startswith("*"):
            found[name][1].append(words)
    return found


def flat(found, name, nets=None, prefix=""):
    """Device lines of a cell with every instance of another cell of the netlist expanded, inner nets
    named as an extraction names them (x1/n becomes x1_n)."""
    ports, body = found[name]
    nets = nets or {port: port for port in ports}
    devices = []
    for words in body:
        bare = [word for word in words if "=" not in word]
        if words[0][0] in "xX" and bare[-1].lower() in found:
            inner = dict(zip(found[bare[-1].lower()][0], [nets.get(net, prefix + net) for net in bare[1:-1]]))
            devices += flat(found, bare[-1].lower(), inner, f"{prefix}{words[0]}_")
        else:
            renamed = [nets.get(word, prefix + word) if 0 < k < len(bare) - 1 else word for k, word in enumerate(words)]
            devices.append([renamed[0][0] + prefix + renamed[0][1:]] + renamed[1:])
    return devices


def width(words):
    """Total channel width in um of a MOS line, counting m and mult."""
    values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    total = float(values.get("w", "0").rstrip("u"))
    total *= 1e6 if total < 1e-3 else 1
    for key in ("m", "mult"):
        total *= float(values.get(key, "1"))
    return total


def probe_widths(devices):
    """Widths that the probes split: gates on cmfb, and the diffusions on each booster output."""
    split = {"cmfb": 0.0, **{net: 0.0 for net in BOOSTER_OUTPUTS}}
    for words in devices:
        if len(words) > 5 and "fet" in words[5].lower():
            if words[2] == "cmfb":
                split["cmfb"] += width(words)
            for terminal in (1, 3):
                if words[terminal] in BOOSTER_OUTPUTS:
                    split[words[terminal]] += width(words)
    return split


def split_netlist(text, schematic):
    """ota flattened, and split by net so that probes fit between: the gates on cmfb move to cmfb_gate, and
    whichever diffusion terminal sits on a booster output moves to its drive side (an extraction keeps no
    drain and source order)."""
    found = cells(text)
    devices = flat(found, "ota")
    expected = probe_widths(flat(cells(schematic), "ota"))
    if probe_widths(devices).keys() != expected.keys() or any(
            abs(probe_widths(devices)[net] - expected[net]) > 0.01 * expected[net] + 1e-6 for net in expected):
        sys.exit(f"loop: widths on the probe nets {probe_widths(devices)} differ from the schematic's {expected}")
    lines = []
    for words in devices:
        if len(words) > 5 and "fet" in words[5].lower():
            if words[2] == "cmfb":
                words[2] = "cmfb_gate"
            for terminal in (1, 3):
                if words[terminal] in BOOSTER_OUTPUTS:
                    words[terminal] += "_drive"
        lines.append(" ".join(words))
    body = [".subckt ota " + " ".join(found["ota"][0]), *lines, ".ends ota"]
    others = []
    for name, (ports, cell_body) in found.items():
        if name != "ota":
            others += [f".subckt {name} " + " ".join(ports), *(" ".join(words) for words in cell_body), f".ends {name}"]
    return "\n".join(others + body) + "\n"


def deck(header, netlist, folder):
    probes = []
    for name, sides in PROBES.items():
        for side, (driver, load) in zip("pn", sides):
            if name != "main":
                probes.append(f"v{name}{side} {driver} {load} dc 0 ac 0")
            probes.append(f"i{name}{side} 0 {load} dc 0 ac 0")
    # big capacitors ground the cascode gates and outputs at ac for the fold-node pole only
    probes += [f"cfold{k} {node} 0 1e-18" for k, node in enumerate(("xdut.gpp", "xdut.gpn", "outp", "outn"))]
    probes += ["ifoldp 0 xdut.foldp dc 0 ac 0", "ifoldn 0 xdut.foldn dc 0 ac 0"]

    runs = []
    for name, sources, currents, phase in LOOPS:
        for kind, pair in (("v", sources), ("i", currents)):
            lines = [f"alter @{element}[acmag] = 1" for element in pair]
            if len(pair) > 1:
                lines.append(f"alter @{pair[1]}[acphase] = {phase or 0}")
            lines += ["ac dec 20 100 20g"] + [f"alter @{element}[acmag] = 0" for element in pair]
            runs.append((f"{name}_{kind}", lines, sources, PROBES[name.split("_")[0]]))
    body = [f"* loop gains in hold", f".include {header}", f".include {netlist}", f".include {BENCHES / 'hold_config.spice'}",
            *probes, ".control", "set num_threads=1", "set wr_singlescale"]
    saved = [f"v({node})" for node in ("outp", "outn", "sp", "sn", "xp", "xn", "xdut.cmfb_gate", "xdut.gnp", "xdut.gnn", "xdut.gpp", "xdut.gpn")]
    saved += [f"i({element})" for element in ("vmp", "vmn", "vcmp", "vbnp", "vbnn", "vbpp", "vbpn")]
    body.append("save " + " ".join(saved))
    for name, lines, sources, sides in runs:
        body += lines
        if name == "main_dm_v":
            body.append(f"wrdata {folder / 'ota'}.txt v(sp) v(sn) v(xp) v(xn)")
        loads = " ".join(f"v({load})" for _, load in sides)
        body.append(f"wrdata {folder / name}.txt {loads} " + " ".join(f"i({source})" for source in sources))
    body += ["alter cfold0 = 1", "alter cfold1 = 1", "alter cfold2 = 1", "alter cfold3 = 1",
             "alter @ifoldp[acmag] = 1", "alter @ifoldn[acmag] = 1", "alter @ifoldn[acphase] = 180",
             "ac dec 20 100 20g", f"wrdata {folder / 'fold'}.txt i(vmp) i(vmn)", ".endc", ".end"]
    return "\n".join(body) + "\n"


def columns(path, count):
    """Frequency and complex columns of a wrdata file with a single frequency column."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 1 + 2 * count or len(data) < 100:
        raise ValueError(f"{path.name} holds no complete sweep")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def tian(folder, name):
    """Loop gain, positive real for negative feedback, from the voltage and current injection runs."""
    halves = {}
    for kind in ("v", "i"):
        path = folder / f"{name}_{kind}.txt"
        count = 2 * len(PROBES[name.split("_")[0]])
        frequency, values = columns(path, count)
        if count == 2:
            halves[kind] = values
        else:
            sign = -1 if name.endswith("_dm") else 1
            halves[kind] = [(values[0] + sign * values[1]) / 2, (values[2] + sign * values[3]) / 2]
    voltage = halves["v"][0]
    current = halves["i"][1]
    ratio_v = -(1 + voltage) / voltage
    ratio_i = -current / (1 + current)
    return frequency, (ratio_v * ratio_i - 1) / (ratio_v + ratio_i + 2)


def crossing(frequency, magnitude, level):
    """First frequency at which magnitude falls through level, interpolated in log-log."""
    below = np.nonzero(magnitude < level)[0]
    if not len(below) or below[0] == 0:
        raise ValueError("no crossing in the sweep")
    k = below[0]
    fraction = math.log(magnitude[k - 1] / level) / math.log(magnitude[k - 1] / magnitude[k])
    return frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction


def margin(frequency, gain):
    unity = crossing(frequency, np.abs(gain), 1.0)
    phase = np.unwrap(np.angle(gain))
    return unity, 180 + math.degrees(np.interp(math.log(unity), np.log(frequency), phase))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    schematic = Path("build/xschem/ota.spice").read_text()
    netlist = folder / "loop_netlist.spice"
    netlist.write_text(split_netlist(text, schematic))
    path = folder / "loop.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], netlist, folder))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    (folder / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", done.stdout):
        sys.exit("loop: ngspice failed, see loop.log")

    try:
        frequency, main_gain = tian(folder, "main_dm")
        _, cm_gain = tian(folder, "cm_cm")
        figures = {}
        lf = main_gain[0]
        figures["lf_gain_db"] = math.copysign(20 * math.log10(abs(lf)), lf.real)
        unity, figures["pm_deg"] = margin(frequency, main_gain)
        figures["f_closed_mhz"] = unity / 1e6

        # the ota's own unity-gain frequency, with the feedback factor read across Cs at each frequency
        _, (plate_p, plate_n, summing_p, summing_n) = columns(folder / "ota.txt", 4)
        beta = np.abs((summing_p - summing_n) / (plate_p - plate_n))
        figures["beta"] = float(np.interp(math.log(unity), np.log(frequency), beta))
        figures["ugf_mhz"] = crossing(frequency, np.abs(main_gain) / beta, 1.0) / 1e6
        figures["cm_pm_deg"] = margin(frequency, cm_gain)[1]

        frequency_fold, (drain_p, drain_n) = columns(folder / "fold.txt", 2)
        transfer = np.abs(drain_p - drain_n) / 2
        figures["f_fold_mhz"] = crossing(frequency_fold, transfer / transfer[0], 1 / math.sqrt(2)) / 1e6

        for booster in ("n", "p"):
            _, gain = tian(folder, f"b{booster}_dm")
            unity, booster_pm = margin(frequency, gain)
            figures[f"boost_{booster}_ugf_mhz"] = unity / 1e6
            figures[f"boost_{booster}_pm_deg"] = booster_pm
            figures[f"boost_{booster}_low"] = figures[f"boost_{booster}_ugf_mhz"] / figures["f_closed_mhz"]
            figures[f"boost_{booster}_high"] = figures["f_fold_mhz"] / figures[f"boost_{booster}_ugf_mhz"]
            _, gain = tian(folder, f"b{booster}_cm")
            figures[f"boost_{booster}_cm_pm_deg"] = margin(frequency, gain)[1]
    except (OSError, ValueError) as error:
        sys.exit(f"loop: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
