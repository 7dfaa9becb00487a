# Divider stage 1

TITLE = "Divider stage 1"

from sink_parts import amplifier, unit, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("IREF", "in"), ("ISNK", "inout"), ("G1", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# place MNR as two diode-connected halves
for half in "AB":
    for index in range(1, 5):
        DEVICES += unit(f"MNR{half}{index}", "IREF", "IREF")

# place MH1, four units
for index in range(1, 5):
    DEVICES += unit(f"MH1U{index}", "MD", "IREF")

# Keep MS1 under 1.7 V at 3.6 V through the VGS of MP1. Above about 2 V the hv NMOS adds impact
# ionization current that leaves through the substrate, and no loop sees it.
DEVICES += [
    ("MS1", "nmos", dict(d="SD", g="G1", s="MD", b="VSS"), dict(w="40u", l="1u", ng=4), "VDSsat near 0.1 V at 10 uA"),
    ("MP1", "nmos", dict(d="ISNK", g="VPROT", s="SD", b="VSS"), dict(w="6u", l="4u"), "VGS near 1.45 V at 10 uA"),
]

# add amplifier and Cc
DEVICES += amplifier("G1", "IREF")
DEVICES += [("CC", "cmim", dict(plus="G1", minus="VSS"), dict(w="31.6u", l="31.6u"), "dominant pole, 1.5 pF")]

# add wire loads
DEVICES += wire_loads([("IREF", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += [(f"CW{net}", "wire", dict(p=net, m="VDD"), dict(value="30f"), "estimated wire load") for net in ("VBP", "VCP")]
