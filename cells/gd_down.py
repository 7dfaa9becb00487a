# Down-mirror equalization loop

TITLE = "Down-mirror equalization loop"

from sink_parts import amplifier, unit, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("ISNK", "inout"), ("GDN", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# place MNM, eight units
for index in range(1, 9):
    DEVICES += unit(f"MNM{index}", "MD", "VGN")

# Keep MNS under 1.7 V at 3.6 V through the VGS of MNP. Above about 2 V the hv NMOS adds impact
# ionization current that leaves through the substrate, and no loop sees it.
DEVICES += [
    ("MNS", "nmos", dict(d="SD", g="GDN", s="MD", b="VSS"), dict(w="80u", l="1u", ng=8), "VDSsat near 0.1 V at 20 uA"),
    ("MNP", "nmos", dict(d="ISNK", g="VPROT", s="SD", b="VSS"), dict(w="12u", l="4u"), "VGS near 1.45 V at 20 uA"),
]

# add amplifier and Cc
DEVICES += amplifier("GDN", "VGN")
DEVICES += [("CC", "cmim", dict(plus="GDN", minus="VSS"), dict(w="31.6u", l="31.6u"), "dominant pole, 1.5 pF")]

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += [(f"CW{net}", "wire", dict(p=net, m="VDD"), dict(value="30f"), "estimated wire load") for net in ("VBP", "VCP")]
