# Reference column and amplifier bias

TITLE = "Reference column and amplifier bias"

from sink_parts import bias_wire_loads, sunk_loop, wire_loads

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VGN", "in"), ("EN", "in"), ("ENB", "in"), ("VCOL", "inout"),
    ("GCOL", "inout"), ("VPROT", "in"), ("VBN", "out"), ("VBP", "out"), ("VCN", "out"), ("VCP", "out"),
]


DEVICES = []

# equalize MNC, eight units, into the up mirror's diode
DEVICES += sunk_loop([f"MNC{index}" for index in range(1, 9)], "GCOL", "VCOL",
                     ("MNCS", dict(w="80u", l="1u", ng=8)), ("MNCP", dict(w="12u", l="4u")), "20 uA")

# derive VBP from VGN
# MBG is a short device, and its current follows the units only to within about 5% over the corners. Every tail
# and folding current comes from the same diodes, which keeps this spread out of the ratios.
DEVICES += [
    ("MBG", "nmos", dict(d="BG", g="VGN", s="VSS", b="VSS"), dict(w="4.7u", l="2u"), "near 5 uA at VGN, small gate area"),
    ("MBGEN", "nmos", dict(d="VBP", g="EN", s="BG", b="VSS"), dict(w="4u", l="1u"), "enable switch"),
    ("MBP", "pmos", dict(d="VBP", g="VBP", s="VDD", b="VDD"), dict(w="16u", l="4u", ng=2), "VBP device"),
]

# copy into VBN, VCN and VCP diodes
DEVICES += [
    ("MBPN", "pmos", dict(d="VBN", g="VBP", s="VDD", b="VDD"), dict(w="16u", l="4u", ng=2), "VBP copy, 5 uA"),
    ("MBN", "nmos", dict(d="VBN", g="VBN", s="VSS", b="VSS"), dict(w="8u", l="4u"), "VBN device"),
    ("MBPC", "pmos", dict(d="VCN", g="VBP", s="VDD", b="VDD"), dict(w="16u", l="4u", ng=2), "VBP copy, 5 uA"),
    ("MBC", "nmos", dict(d="VCN", g="VCN", s="VSS", b="VSS"), dict(w="1u", l="4u"), "folding node near 0.45 V"),
    ("MBNC", "nmos", dict(d="VCP", g="VBN", s="VSS", b="VSS"), dict(w="8u", l="4u"), "VBN copy, 5 uA"),
    ("MBCP", "pmos", dict(d="VCP", g="VCP", s="VDD", b="VDD"), dict(w="6u", l="4u"), "mirror load VSD near 0.25 V"),
]

# clamp bias when disabled
DEVICES += [
    ("MOFFBP", "pmos", dict(d="VBP", g="EN", s="VDD", b="VDD"), dict(w="2u", l="0.5u"), "switch"),
    ("MOFFCP", "pmos", dict(d="VCP", g="EN", s="VDD", b="VDD"), dict(w="2u", l="0.5u"), "switch"),
    ("MOFFBN", "nmos", dict(d="VBN", g="ENB", s="VSS", b="VSS"), dict(w="2u", l="0.5u"), "switch"),
    ("MOFFCN", "nmos", dict(d="VCN", g="ENB", s="VSS", b="VSS"), dict(w="2u", l="0.5u"), "switch"),
]

# add wire loads
DEVICES += wire_loads([("VGN", "150f"), ("MD", "50f"), ("VCOL", "100f"), ("VBN", "100f"), ("VCN", "100f")])
DEVICES += bias_wire_loads("100f")
