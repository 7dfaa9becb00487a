# Parts of the sunk equalization loops


def unit(name, drain, gate):
    top, middle = f"{name}_1", f"{name}_2"
    return [
        (f"{name}A", "nmos", dict(d=drain, g=gate, s=top, b="VSS"), dict(w="30u", l="10u", ng=3), "unit U, top of three"),
        (f"{name}B", "nmos", dict(d=top, g=gate, s=middle, b="VSS"), dict(w="30u", l="10u", ng=3), "unit U, middle"),
        (f"{name}C", "nmos", dict(d=middle, g=gate, s="VSS", b="VSS"), dict(w="30u", l="10u", ng=3), "unit U, bottom"),
    ]


def amplifier(output, reference):
    # Tie the input wells to TAIL. With the wells at VDD the body effect adds about 0.5 V to VSG and takes most of
    # the tail device's headroom at slow.
    return [
        ("MTAIL", "pmos", dict(d="TAIL", g="VBP", s="VDD", b="VDD"), dict(w="16u", l="4u", ng=2), "tail 5 uA, VBP copy"),
        ("MINF", "pmos", dict(d="ON", g="MD", s="TAIL", b="TAIL"), dict(w="10u", l="4u"), "gm near 17 uS sets unity gain"),
        ("MINR", "pmos", dict(d="OND", g=reference, s="TAIL", b="TAIL"), dict(w="10u", l="4u"), "matches MINF"),
        ("MSKO", "nmos", dict(d="ON", g="VBN", s="VSS", b="VSS"), dict(w="8u", l="4u"), "folding sink 5 uA, VBN copy"),
        ("MSKD", "nmos", dict(d="OND", g="VBN", s="VSS", b="VSS"), dict(w="8u", l="4u"), "folding sink 5 uA, VBN copy"),
        ("MNCO", "nmos", dict(d=output, g="VCN", s="ON", b="VSS"), dict(w="10u", l="2u"), "VDSsat near 0.12 V at 2.5 uA"),
        ("MNCD", "nmos", dict(d="MIR", g="VCN", s="OND", b="VSS"), dict(w="10u", l="2u"), "matches MNCO"),
        ("MPCO", "pmos", dict(d=output, g="VCP", s="OP", b="VDD"), dict(w="20u", l="2u", ng=2), "VDSsat near 0.12 V at 2.5 uA"),
        ("MPCD", "pmos", dict(d="MIR", g="VCP", s="OPD", b="VDD"), dict(w="20u", l="2u", ng=2), "matches MPCO"),
        ("MPTO", "pmos", dict(d="OP", g="MIR", s="VDD", b="VDD"), dict(w="20u", l="2u", ng=2), "VDSsat near 0.12 V at 2.5 uA"),
        ("MPTD", "pmos", dict(d="OPD", g="MIR", s="VDD", b="VDD"), dict(w="20u", l="2u", ng=2), "matches MPTO"),
    ]


def wire_loads(nets):
    return [(f"CW{net}", "wire", dict(p=net, m="VSS"), dict(value=value), "estimated wire load") for net, value in nets]


def sunk_loop(units, gate, pin, series, protection, current, reference="VGN"):
    """Mirror units on the reference gate with their drain MD held at it through a series device."""
    devices = []
    for name in units:
        devices += unit(name, "MD", reference)

    # Keep the series device under 1.7 V at 3.6 V through the VGS of the protection device. Above about 2 V the
    # hv NMOS adds impact ionization current that leaves through the substrate, and no loop sees it.
    series_name, series_size = series
    protection_name, protection_size = protection
    devices += [
        (series_name, "nmos", dict(d="SD", g=gate, s="MD", b="VSS"), series_size, f"VDSsat near 0.1 V at {current}"),
        (protection_name, "nmos", dict(d=pin, g="VPROT", s="SD", b="VSS"), protection_size,
         f"VGS near 1.45 V at {current}"),
    ]

    # add amplifier and Cc
    devices += amplifier(gate, reference)
    devices += [("CC", "cmim", dict(plus=gate, minus="VSS"), dict(w="31.6u", l="31.6u"), "dominant pole, 1.5 pF")]
    return devices


def bias_wire_loads(value):
    return [(f"CW{net}", "wire", dict(p=net, m="VDD"), dict(value=value), "estimated wire load") for net in ("VBP", "VCP")]
