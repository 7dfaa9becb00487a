# Down-mirror equalization loop

TITLE = "Down-mirror equalization loop"

from sink_parts import bias_wire_loads, sunk_loop, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("ISNK", "inout"), ("GDN", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# equalize MNM, eight units
DEVICES += sunk_loop([f"MNM{index}" for index in range(1, 9)], "GDN", "ISNK",
                     ("MNS", dict(w="80u", l="1u", ng=8)), ("MNP", dict(w="12u", l="4u")), "20 uA")

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("ISNK", "100f"), ("VBN", "30f"), ("VCN", "30f")])
DEVICES += bias_wire_loads("30f")
