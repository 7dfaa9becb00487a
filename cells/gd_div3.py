# Divider stage 3

TITLE = "Divider stage 3"

from sink_parts import amplifier, unit, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("ISNK", "inout"), ("G3", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# place MH3, one unit
DEVICES += unit("MH3", "MD", "VGN")

# Keep MS3 under 1.7 V at 3.6 V through the VGS of MP3. Above about 2 V the hv NMOS adds impact
# ionization current that leaves through the substrate, and no loop sees it.
DEVICES += [
    ("MS3", "nmos", dict(d="SD", g="G3", s="MD", b="VSS"), dict(w="10u", l="1u"), "VDSsat near 0.1 V at 2.5 uA"),
    ("MP3", "nmos", dict(d="ISNK", g="VPROT", s="SD", b="VSS"), dict(w="1.5u", l="4u"), "VGS near 1.45 V at 2.5 uA"),
]

# add amplifier and Cc
DEVICES += amplifier("G3", "VGN")
DEVICES += [("CC", "cmim", dict(plus="G3", minus="VSS"), dict(w="31.6u", l="31.6u"), "dominant pole, 1.5 pF")]

# add dummy unit
DEVICES += unit("MDUM", "VSS", "VSS")

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += [(f"CW{net}", "wire", dict(p=net, m="VDD"), dict(value="30f"), "estimated wire load") for net in ("VBP", "VCP")]
