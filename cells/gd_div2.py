# Divider stage 2

TITLE = "Divider stage 2"

from sink_parts import bias_wire_loads, sunk_loop, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("ISNK", "inout"), ("G2", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# equalize MH2, two units
DEVICES += sunk_loop([f"MH2U{index}" for index in range(1, 3)], "G2", "ISNK",
                     ("MS2", dict(w="20u", l="1u", ng=2)), ("MP2", dict(w="3u", l="4u")), "5 uA")

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += bias_wire_loads("30f")
