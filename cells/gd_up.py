# Up-mirror equalization loop

TITLE = "Up-mirror equalization loop"

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("VCOL", "inout"), ("ISRC", "inout"),
    ("GUP", "inout"), ("VBN", "in"), ("VBP", "in"),
]

UNIT = dict(w="40u", l="4u", ng=4)
COPY_N = dict(w="8u", l="4u", ng=1)
COPY_P = dict(w="16u", l="4u", ng=2)
FOLD_P = dict(w="32u", l="2u", ng=4)
# one size a matched pair
PAIR = dict(w="4u", l="10u", ng=1)
CASCODE = dict(w="20u", l="1u", ng=2)
MIRROR_N = dict(w="10u", l="2u", ng=1)


# repeat one unit for the common-centroid array
def mirror_units(prefix, drain, reason):
    return [(f"{prefix}{index}", "pmos", dict(d=drain, g="VCOL", s="VDD", b="VDD"), dict(UNIT), reason)
            for index in range(1, 5)]


DEVICES = [
    # reference diode and mirror
    *mirror_units("MPR", "VCOL", "mirror unit, VSG near 0.94 V at slow"),
    *mirror_units("MPM", "MD", "mirror unit, same as MPR"),

    # series device
    # Draw its n-well apart from the mirror's and tie it to MD, to keep body effect off the amplifier's swing.
    ("MPS", "pmos", dict(d="ISRC", g="GUP", s="MD", b="MD"), dict(w="100u", l="1u", ng=10),
     "VSDsat near 0.1 V at 20 uA"),

    # input pair and tail
    ("MN1", "nmos", dict(d="FOLD", g="VCOL", s="TAIL", b="VSS"), dict(PAIR),
     "long pair, gm near 13 uS for 1.3 MHz unity gain"),
    ("MN2", "nmos", dict(d="OP", g="MD", s="TAIL", b="VSS"), dict(PAIR),
     "long pair, gm near 13 uS for 1.3 MHz unity gain"),
    ("MNT", "nmos", dict(d="TAIL", g="VBN", s="VSS", b="VSS"), dict(COPY_N), "tail, 5 uA"),

    # folding sources on their own wide mirror
    ("MNBF", "nmos", dict(d="PF", g="VBN", s="VSS", b="VSS"), dict(COPY_N), "bias copy, 5 uA"),
    ("MPFD", "pmos", dict(d="PF", g="PF", s="VDD", b="VDD"), dict(FOLD_P), "diode of the folding mirror"),
    ("MPF1", "pmos", dict(d="FOLD", g="PF", s="VDD", b="VDD"), dict(FOLD_P), "folding source, VSDsat 0.12 V at slow"),
    ("MPF2", "pmos", dict(d="OP", g="PF", s="VDD", b="VDD"), dict(FOLD_P), "folding source, VSDsat 0.12 V at slow"),

    # PMOS cascodes
    ("MPC1", "pmos", dict(d="NGATE", g="CASP", s="FOLD", b="VDD"), dict(CASCODE),
     "cascode, small VSDsat at 2.5 uA"),
    ("MPC2", "pmos", dict(d="GUP", g="CASP", s="OP", b="VDD"), dict(CASCODE),
     "cascode, small VSDsat at 2.5 uA"),

    # NMOS cascode mirror
    ("MNC1", "nmos", dict(d="NGATE", g="CASN", s="NBOT", b="VSS"), dict(CASCODE),
     "cascode, small VDSsat at 2.5 uA"),
    ("MNC2", "nmos", dict(d="GUP", g="CASN", s="ON", b="VSS"), dict(CASCODE),
     "cascode, small VDSsat at 2.5 uA"),
    ("MNB1", "nmos", dict(d="NBOT", g="NGATE", s="VSS", b="VSS"), dict(MIRROR_N),
     "mirror, VDSsat near 0.1 V at 2.5 uA"),
    ("MNB2", "nmos", dict(d="ON", g="NGATE", s="VSS", b="VSS"), dict(MIRROR_N),
     "mirror, VDSsat near 0.1 V at 2.5 uA"),

    # cascode bias
    ("MNBP", "nmos", dict(d="CASP", g="VBN", s="VSS", b="VSS"), dict(COPY_N), "bias copy, 5 uA"),
    ("MPVB", "pmos", dict(d="CASP", g="CASP", s="VDD", b="VDD"), dict(w="2u", l="4u", ng=1),
     "diode, folding nodes 0.5 V to 0.7 V below VDD"),
    ("MPBN", "pmos", dict(d="CASN", g="VBP", s="VDD", b="VDD"), dict(COPY_P), "bias copy, 5 uA"),
    ("MNVB", "nmos", dict(d="CASN", g="CASN", s="VSS", b="VSS"), dict(w="3.5u", l="4u", ng=1),
     "diode, ON near 0.25 V, mid mirror window"),

    # compensation
    ("CC", "cmim", dict(plus="GUP", minus="VDD"), dict(w="32u", l="32u"), "dominant pole, 1.5 pF"),
]
