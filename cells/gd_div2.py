# Divider stage 2

TITLE = "Divider stage 2"

from sink_parts import amplifier, unit, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("ISNK", "inout"), ("G2", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# place MH2, two units
for index in range(1, 3):
    DEVICES += unit(f"MH2U{index}", "MD", "VGN")

# Keep MS2 under 1.7 V at 3.6 V through the VGS of MP2. Above about 2 V the hv NMOS adds impact
# ionization current that leaves through the substrate, and no loop sees it.
DEVICES += [
    ("MS2", "nmos", dict(d="SD", g="G2", s="MD", b="VSS"), dict(w="20u", l="1u", ng=2), "VDSsat near 0.1 V at 5 uA"),
    ("MP2", "nmos", dict(d="ISNK", g="VPROT", s="SD", b="VSS"), dict(w="3u", l="4u"), "VGS near 1.45 V at 5 uA"),
]

# add amplifier and Cc
DEVICES += amplifier("G2", "VGN")
DEVICES += [("CC", "cmim", dict(plus="G2", minus="VSS"), dict(w="31.6u", l="31.6u"), "dominant pole, 1.5 pF")]

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += [(f"CW{net}", "wire", dict(p=net, m="VDD"), dict(value="30f"), "estimated wire load") for net in ("VBP", "VCP")]
