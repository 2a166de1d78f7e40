N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
BOOST_PORTS = [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("in", "vbn"), ("in", "vbp"),
               ("in", "vcn"), ("in", "vcp"), ("io", "vdd"), ("io", "vss")]
CELLS = {}

CELLS["ota"] = {
    "ports": [("in", "inp"), ("in", "inn"), ("out", "outp"), ("out", "outn"), ("io", "cmfb"), ("in", "vcm"),
              ("in", "p1"), ("in", "p1b"), ("in", "p2"), ("in", "p2b"), ("in", "vbn"), ("in", "vbp"),
              ("in", "vcn"), ("in", "vcp"), ("io", "vdd"), ("io", "vss")],
    "items": [
        (N, "M0", 320, 0.5, 32, "tail tgate vss vss", "Vdsat 0.08: 50 mV left at ss_cold with x at vcm - 0.1 V"),
        (NL, "M1", 120, 0.5, 12, "foldn inp tail vss", "gm/Id 17, 4.4 mS, W for the tail headroom"),
        (NL, "M2", 120, 0.5, 12, "foldp inn tail vss", "gm/Id 17, 4.4 mS, W for the tail headroom"),
        (P, "M3", 180, 0.35, 18, "foldp vbp vdd vdd", "fold source 0.6 mA, 30x the vbp replica, L 0.35 for the fold-node pole"),
        (P, "M4", 180, 0.35, 18, "foldn vbp vdd vdd", "fold source 0.6 mA, 30x the vbp replica, L 0.35 for the fold-node pole"),
        (PL, "M5", 87.5, 0.35, 7, "outp gpp foldp vdd", "gm/Id 8, fold-node pole 2.4 GHz"),
        (PL, "M6", 87.5, 0.35, 7, "outn gpn foldn vdd", "gm/Id 8, fold-node pole 2.4 GHz"),
        (N, "M7", 52.5, 0.15, 7, "outp gnp sinkp vss", "gm/Id 15, low Vgs keeps boost_n off its ceiling"),
        (N, "M8", 52.5, 0.15, 7, "outn gnn sinkn vss", "gm/Id 15, low Vgs keeps boost_n off its ceiling"),
        (N, "M9", 124, 0.5, 10, "sinkp cmfb vss vss", "0.33 mA at gm/Id 15, so a current error moves the gate to vbcm little"),
        (N, "M10", 124, 0.5, 10, "sinkn cmfb vss vss", "0.33 mA at gm/Id 15, so a current error moves the gate to vbcm little"),
        (P, "M20", 40, 0.35, 4, "tsource vbp vdd vdd", "a quarter of the tail in fold-source fingers, so the sinks carry a PMOS difference"),
        (PL, "M21", 37.5, 0.35, 3, "tgate vcp tsource vdd", "holds tsource near the fold level"),
        (NL, "M12", 30, 0.5, 3, "tgate inp rtail vss", "half an input device on each input, so rtail sits at the tail level in hold too"),
        (NL, "M13", 30, 0.5, 3, "tgate inn rtail vss", None),
        (N, "M14", 80, 0.5, 8, "rtail tgate vss vss", "a quarter of the tail. The loop sets tgate for its current at the tail's own Vds"),
        (P, "M11", 90, 0.35, 9, "rfold vbp vdd vdd", "vbcm replica: half a fold source, in its fingers"),
        (NL, "M22", 30, 0.5, 3, "rfold inp rcopy vss", "as M12 and M13, so rcopy sits at the tail level"),
        (NL, "M23", 30, 0.5, 3, "rfold inn rcopy vss", None),
        (N, "M24", 80, 0.5, 8, "rcopy tgate vss vss", "as M14: a quarter of the tail taken from the replica, so M20 cancels"),
        (PL, "M15", 25, 0.35, 2, "vbcm gpp rfold vdd", "cascodes on the booster outputs hold rfold and rsink at the fold and sink levels"),
        (PL, "M16", 25, 0.35, 2, "vbcm gpn rfold vdd", None),
        (N, "M17", 15, 0.15, 2, "vbcm gnp rsink vss", None),
        (N, "M18", 15, 0.15, 2, "vbcm gnn rsink vss", None),
        (N, "M19", 62, 0.5, 5, "rsink vbcm vss vss", "half a sink, so vbcm is the sink gate that the ota needs"),
        ("cap", "C1", 22.21, 22.21, "vbcm vss", "1 pF against the cmfb refresh kick"),
        ("sub", "xbn", "boost_n", "sinkn sinkp gnp gnn vbn vbp vcn vcp vdd vss", "senses the sinks, drives the NMOS cascodes"),
        ("sub", "xbp", "boost_p", "foldn foldp gpp gpn vbn vbp vcn vcp vdd vss", "senses the fold nodes, drives the PMOS cascodes"),
        ("sub", "xcm", "cmfb", "outp outn cmfb vcm vbcm p1 p1b p2 p2b vdd vss", None),
    ],
}

CELLS["boost_n"] = {
    "ports": BOOST_PORTS,
    "items": [
        (P, "M0", 30.6, 0.35, 5, "tail vbp vdd vdd", "about 120 uA, 28 uA of it returns through the CMFB pair"),
        (PL, "M1", 60, 0.35, 6, "foldn inp tail tail", "wide for gm, so the unity-gain frequency clears the closed-loop bandwidth with the extracted gate wiring"),
        (PL, "M2", 60, 0.35, 6, "foldp inn tail tail", None),
        (N, "M3", 13.2, 0.5, 2, "foldp vbn vss vss", "66 uA: half the pair and the 20 uA output branch"),
        (N, "M4", 13.2, 0.5, 2, "foldn vbn vss vss", None),
        (N, "M5", 3, 0.15, 1, "outp vcn foldp vss", "main cascode density"),
        (N, "M6", 3, 0.15, 1, "outn vcn foldn vss", "main cascode density"),
        (PL, "M7", 10, 0.35, 2, "outp vcp topp vdd", "half the main cascode density: 40 mV more Vsd above"),
        (PL, "M8", 10, 0.35, 2, "outn vcp topn vdd", "half the main cascode density: 40 mV more Vsd above"),
        (P, "M9", 6, 0.35, 1, "topp vbp vdd vdd", "20 uA"),
        (P, "M10", 6, 0.35, 1, "topn vbp vdd vdd", "20 uA"),
        (N, "M11", 6, 0.5, 1, "cta vbn vss vss", "28 uA, range for the mismatch of the booster and its bias lines"),
        (N, "M12", 6, 0.5, 1, "ctb vbn vss vss", "28 uA"),
        (N, "M13", 4, 0.5, 1, "tail outp cta vss", "CMFB current taken from the input tail, no mirror pole"),
        (N, "M14", 4, 0.5, 1, "vdd vcn cta vss", "reference side, std Vt for drain room at ff_hot"),
        (N, "M15", 4, 0.5, 1, "tail outn ctb vss", "std Vt for drain room at ff_hot"),
        (N, "M16", 4, 0.5, 1, "vdd vcn ctb vss", "reference side"),
    ],
}

CELLS["boost_p"] = {
    "ports": BOOST_PORTS,
    "items": [
        (N, "M0", 19, 0.5, 3, "tail vbn vss vss", "about 110 uA, 32 uA of it from the CMFB pair"),
        (NL, "M1", 18, 0.5, 3, "foldn inp tail vss", "wide for gm, so the unity-gain frequency clears the closed-loop bandwidth with the extracted gate wiring"),
        (NL, "M2", 18, 0.5, 3, "foldp inn tail vss", None),
        (P, "M3", 18, 0.35, 3, "foldp vbp vdd vdd", "60 uA: half the pair and the 20 uA output branch"),
        (P, "M4", 18, 0.35, 3, "foldn vbp vdd vdd", None),
        (PL, "M5", 10, 0.35, 2, "outp vcp foldp vdd", "half the main cascode density: 40 mV more Vsd above"),
        (PL, "M6", 10, 0.35, 2, "outn vcp foldn vdd", "half the main cascode density: 40 mV more Vsd above"),
        (N, "M7", 3, 0.15, 1, "outp vcn botp vss", "main cascode density"),
        (N, "M8", 3, 0.15, 1, "outn vcn botn vss", "main cascode density"),
        (N, "M9", 4, 0.5, 1, "botp vbn vss vss", "20 uA"),
        (N, "M10", 4, 0.5, 1, "botn vbn vss vss", "20 uA"),
        (P, "M11", 9, 0.35, 2, "cta vbp vdd vdd", "32 uA, range for the mismatch of the booster and its bias lines"),
        (P, "M12", 9, 0.35, 2, "ctb vbp vdd vdd", "32 uA"),
        (PL, "M13", 8, 0.35, 2, "tail outp cta cta", "CMFB current fed to the input tail, no mirror pole"),
        (PL, "M14", 8, 0.35, 2, "vss vcp cta cta", "reference side"),
        (PL, "M15", 8, 0.35, 2, "tail outn ctb ctb", "LVT: the gate sits near 0.6 V at ss_cold"),
        (PL, "M16", 8, 0.35, 2, "vss vcp ctb ctb", "reference side"),
    ],
}

def gate(name, a, b, on, onb, note=None):
    return [(NL, f"{name}n", 0.42, 0.15, 1, f"{a} {on} {b} vss", note or "least size: its channel charge lands on cmfb"),
            (PL, f"{name}p", 0.42, 0.35, 1, f"{b} {onb} {a} vdd", "least size, some kohm against 100 fF is enough")]

CELLS["cmfb"] = {
    "ports": [("in", "outp"), ("in", "outn"), ("io", "cmfb"), ("in", "vcm"), ("in", "vbcm"), ("in", "p1"), ("in", "p1b"),
              ("in", "p2"), ("in", "p2b"), ("io", "vdd"), ("io", "vss")],
    "items": [
        ("cap", "C1", 9.85, 9.85, "cmfb outp", "Cc 200 fF"),
        ("cap", "C2", 9.85, 9.85, "cmfb outn", "Cc 200 fF"),
        ("cap", "C3", 6.85, 6.85, "tp bp", "Cs,cm 100 fF, a third of the CM error goes each cycle, so 16 warm-up cycles settle at every corner"),
        ("cap", "C4", 6.85, 6.85, "tn bn", "Cs,cm 100 fF"),
        *gate("M1", "bp", "outp", "p1", "p1b", "charge share in track"),
        *gate("M2", "tp", "cmfb", "p1", "p1b"),
        *gate("M3", "bn", "outn", "p1", "p1b"),
        *gate("M4", "tn", "cmfb", "p1", "p1b"),
        *gate("M5", "bp", "vcm", "p2", "p2b", "refresh in hold"),
        *gate("M6", "tp", "vbcm", "p2", "p2b"),
        *gate("M7", "bn", "vcm", "p2", "p2b"),
        *gate("M8", "tn", "vbcm", "p2", "p2b"),
    ],
}
