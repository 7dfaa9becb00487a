# Divider stage 1

TITLE = "Divider stage 1"

from sink_parts import sunk_loop, unit

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("IREF", "in"), ("ISNK", "inout"), ("G1", "inout"), ("VPROT", "in"),
    ("VBN", "in"), ("VBP", "in"), ("VCN", "in"), ("VCP", "in"),
]


DEVICES = []

# place MNR as two diode-connected halves
for half in "AB":
    for index in range(1, 5):
        DEVICES += unit(f"MNR{half}{index}", "IREF", "IREF")

# equalize MH1, four units
DEVICES += sunk_loop([f"MH1U{index}" for index in range(1, 5)], "G1", "ISNK",
                     ("MS1", dict(w="40u", l="1u", ng=4)), ("MP1", dict(w="6u", l="4u")), "10 uA", reference="IREF")

