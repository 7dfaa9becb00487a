# Start-up and power-down

TITLE = "Start-up and power-down"

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"), ("EN", "in"),
    ("ENI", "out"), ("ENB", "out"), ("VPROT", "out"),
    ("GCOL", "inout"), ("GUP", "inout"), ("GDN", "inout"),
    ("G1", "inout"), ("G2", "inout"), ("G3", "inout"),
]

NMOS_GATES = ["GCOL", "GDN", "G1", "G2", "G3"]


def inverter(name, source, out, nwidth, pwidth, reason):
    return [
        (f"MN{name}", "nmos", dict(d=out, g=source, s="VSS", b="VSS"), dict(w=nwidth, l="0.45u"), reason),
        (f"MP{name}", "pmos", dict(d=out, g=source, s="VDD", b="VDD"), dict(w=pwidth, l="0.4u"), "twice the NMOS width"),
    ]


DEVICES = []

# buffer the EN pin
DEVICES += inverter("ENB", "EN", "ENB", "1u", "2u", "minimum length, light load")
DEVICES += inverter("ENI", "ENB", "ENI", "1u", "2u", "drives the bias enable and GUP hold")
DEVICES += inverter("PROT", "ENB", "VPROT", "2u", "4u", "drives five protection gates")

# hold every series device off while disabled
for gate in NMOS_GATES:
    DEVICES.append((f"MOFF{gate}", "nmos", dict(d=gate, g="ENB", s="VSS", b="VSS"), dict(w="1u", l="1u"),
                    "long, so its leakage into the amplifier output stays low at 125 C"))
DEVICES.append(("MOFFGUP", "pmos", dict(d="GUP", g="ENI", s="VDD", b="VDD"), dict(w="1u", l="1u"),
                "long, so its leakage into the amplifier output stays low at 125 C"))

# wire loads on the enable nets
DEVICES.append(("CWPROT", "wire", dict(p="VPROT", m="VSS"), dict(value="100f"), "estimated wire load, runs to five cells"))
DEVICES.append(("CWENB", "wire", dict(p="ENB", m="VSS"), dict(value="50f"), "estimated wire load"))
DEVICES.append(("CWENI", "wire", dict(p="ENI", m="VSS"), dict(value="50f"), "estimated wire load"))
