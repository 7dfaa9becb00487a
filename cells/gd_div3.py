# Divider stage 3

TITLE = "Divider stage 3"

from sink_parts import bias_wire_loads, sunk_loop, unit, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("ISNK", "inout"), ("G3", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# equalize MH3, one unit
DEVICES += sunk_loop(["MH3"], "G3", "ISNK", ("MS3", dict(w="10u", l="1u")), ("MP3", dict(w="1.5u", l="4u")), "2.5 uA")

# add dummy unit
DEVICES += unit("MDUM", "VSS", "VSS")

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += bias_wire_loads("30f")
