# Up-mirror loop layout
import sys

import kit
from kit import box

layout, top = kit.new_layout("gd_up")

# Width of tracks, risers and via pads. A square pad of this size just meets the 0.144 um2 least area of
# Metal2 to Metal5.
WIRE = 0.38
HALF = WIRE / 2

# Mirror array, MPR (A) and MPM (B) in ABBA over BAAB with a dummy at each row end
ROW = 12.5
DUMMY_X = [0.0, 80.96]
UNIT_X = [5.68, 24.5, 43.32, 62.14]
PATTERN = ["ABBA", "BAAB"]
RAIL_LEFT = -1.5
RAIL_LENGTH = 88.64
CENTRE_X = 42.82
VCOL_X = -3.0
MD_X = 2 * CENTRE_X - VCOL_X
VCOL_LINE = 9.55
MD_LINE = 0.45

# VCOL reaches the amplifier on Metal4 over the PMOS well, because a route over the substrate would load
# it with capacitance to VSS, which VDD ripple turns into ISRC20 current.
VCOL_HOP_Y = -9.0

# Amplifier rows, PMOS above their channel and NMOS below theirs
PMOS_Y = -15.0
NMOS_TOP = -22.4
TRACKS = {"TC2": -2.6, "TC1": -3.4, "T1": -15.8, "T2": -16.6, "T3": -17.4, "T4": -18.2,
          "N4": -19.2, "N3": -20.0, "N2": -20.8, "N1": -21.6,
          "B1": -33.8, "B2": -34.6, "B4": -36.2}
PTAP_Y = -37.6
MPS_X = 72.0
MPS_GATE_X = 75.6
MPS_TIE_X = 80.4

# Compensation capacitor beside the array
CAP_X, CAP_Y = 92.0, -20.0
GUP_STACK_X = 89.25
VDD_STACK = (86.84, 5.0)

segments = {}


def Mos(kind, width, length, fingers, x, y):
    return kit.Mos(top, kind, width, length, fingers, x, y)


def pad(lower, upper, x, y):
    kit.via_stack(top, lower, upper, x - HALF, y - HALF, x + HALF, y + HALF)


def join(net, track, x):
    segments.setdefault((net, track), []).append(x)


def strap(left, right, edge, side):
    return kit.strap(top, left, right, edge, side)


def gate(device, side, net, track):
    """Strap a device's fingers and drop a Metal1 stub from the strap to a track."""
    y = strap(device.gate_left, device.gate_right, device.top if side > 0 else device.y, side)
    level = TRACKS[track]
    box(top, "Metal1", device.centre - 0.13, min(y, level), device.centre + 0.13, max(y, level))
    pad("Metal1", "Metal2", device.centre, level)
    join(net, track, device.centre)


def terminals(device, edge, even, odd):
    """Run every strip from the Activ edge to its track, even strips to one net and odd strips to the other."""
    for index, x in enumerate(device.strips):
        net, track = even if index % 2 == 0 else odd
        level = TRACKS[track]
        box(top, "Metal1", x - 0.08, min(edge, level), x + 0.08, max(edge, level))
        pad("Metal1", "Metal2", x, level)
        join(net, track, x)


def riser(net, x, tracks, extra=()):
    """Metal3 line at x joining a net's tracks and any other Metal2 points on it."""
    levels = [TRACKS[track] for track in tracks] + list(extra)
    box(top, "Metal3", x - HALF, min(levels) - HALF, x + HALF, max(levels) + HALF)
    for level in levels:
        pad("Metal2", "Metal3", x, level)
    for track in tracks:
        join(net, track, x)


# Place the mirror rows
print("gd_up: mirror array")
for row, pattern in enumerate(PATTERN):
    y0 = row * ROW
    units = [Mos("pmosHV", 40, 4, 4, x, y0) for x in UNIT_X]
    dummies = [Mos("pmosHV", 10, 4, 1, x, y0) for x in DUMMY_X]

    # Run sources and dummies into the rail below
    for device in units + dummies:
        for index, x in enumerate(device.strips):
            if device in dummies or index % 2 == 0:
                box(top, "Metal1", x - 0.08, y0 - 0.7, x + 0.08, y0)

    # Join drains to the VCOL and MD lines
    drains = {"A": [VCOL_X], "B": [MD_X]}
    for unit, kind in zip(units, pattern):
        drains[kind] += unit.strips[1::2]
    for kind, level in (("A", y0 + VCOL_LINE), ("B", y0 + MD_LINE)):
        for x in drains[kind][1:]:
            pad("Metal1", "Metal2", x, level)
        box(top, "Metal2", min(drains[kind]) - HALF, level - HALF, max(drains[kind]) + HALF, level + HALF)

    # Tap the common gate at the row centre
    y = strap(units[0].gate_left, units[-1].gate_right, y0 + 10, 1)
    pad("Metal1", "Metal2", CENTRE_X, y)
    box(top, "Metal2", CENTRE_X - HALF, y0 + VCOL_LINE, CENTRE_X + HALF, y)

    # Tie dummy gates to the rail above
    for dummy in dummies:
        y = strap(dummy.gate_left, dummy.gate_right, y0 + 10, 1)
        box(top, "Metal1", dummy.centre - 0.13, y, dummy.centre + 0.13, y0 + ROW - 0.9)

# Lay the VDD rails as n-well ties under, between and over the rows
rail = kit.device(layout, "ntap1", w=f"{RAIL_LENGTH:g}u", l="1u")
for row in range(3):
    kit.place(top, rail, RAIL_LEFT, row * ROW - 1.5)
box(top, "Metal1", RAIL_LEFT, TRACKS["T1"] - HALF, RAIL_LEFT + 0.6, 2 * ROW - 0.53)
box(top, "Metal1", RAIL_LEFT + RAIL_LENGTH - 0.6, -1.47, RAIL_LEFT + RAIL_LENGTH, 2 * ROW - 0.53)

# Join the rows at both ends
riser("VCOL", VCOL_X, [], extra=[VCOL_LINE, ROW + VCOL_LINE])
box(top, "Metal3", VCOL_X - HALF, VCOL_HOP_Y - HALF, VCOL_X + HALF, VCOL_LINE)
riser("MD", MD_X, ["T1"], extra=[MD_LINE, ROW + MD_LINE])

# Place the amplifier PMOS row
print("gd_up: amplifier")
mpbn = Mos("pmosHV", 16, 4, 2, 0.0, PMOS_Y)
mpvb = Mos("pmosHV", 2, 4, 1, 10.56, PMOS_Y)
mpfd = Mos("pmosHV", 32, 2, 4, 16.74, PMOS_Y)
mpf1 = Mos("pmosHV", 32, 2, 4, 34.24, PMOS_Y)
mpf2 = Mos("pmosHV", 32, 2, 4, 46.42, PMOS_Y)
mpc1 = Mos("pmosHV", 20, 1, 2, 58.6, PMOS_Y)
mpc2 = Mos("pmosHV", 20, 1, 2, 63.16, PMOS_Y)

terminals(mpbn, PMOS_Y, ("VDD", "T1"), ("CASN", "T2"))
terminals(mpvb, PMOS_Y, ("VDD", "T1"), ("CASP", "T2"))
terminals(mpfd, PMOS_Y, ("VDD", "T1"), ("PF", "T2"))
terminals(mpf1, PMOS_Y, ("VDD", "T1"), ("FOLD", "T2"))
terminals(mpf2, PMOS_Y, ("VDD", "T1"), ("OP", "T3"))
terminals(mpc1, PMOS_Y, ("FOLD", "T2"), ("NGATE", "T4"))
terminals(mpc2, PMOS_Y, ("OP", "T3"), ("GUP", "T4"))

gate(mpbn, 1, "VBP", "TC1")
gate(mpvb, 1, "CASP", "TC2")
for device in (mpfd, mpf1, mpf2):
    gate(device, 1, "PF", "TC1")
for device in (mpc1, mpc2):
    gate(device, 1, "CASP", "TC2")
join("VBP", "TC1", 1.0)

# Tie the PMOS well to the VDD track
well_tie = kit.device(layout, "ntap1", w="1u", l="10u")
for x in (-2.0, 29.9, 67.72):
    kit.place(top, well_tie, x, PMOS_Y)
    box(top, "Metal1", x + 0.3, TRACKS["T1"], x + 0.7, PMOS_Y + 0.5)
    pad("Metal1", "Metal2", x + 0.5, TRACKS["T1"])
    join("VDD", "T1", x + 0.5)

# Place MPS in its own well
mps = Mos("pmosHV", 50, 1, 5, MPS_X, PMOS_Y)
terminals(mps, PMOS_Y, ("MD", "T1"), ("ISRC", "T2"))
y = strap(mps.gate_left, mps.gate_right, mps.top, 1)
pad("Metal1", "Metal2", MPS_GATE_X, y)
riser("GUP", MPS_GATE_X, ["T4"], extra=[y])

# Tie the MPS well to MD. The tie is 9 um long to keep its nBuLay 3.2 um (NBL.c) from the VDD rail's.
kit.place(top, kit.device(layout, "ntap1", w="1u", l="9u"), MPS_TIE_X, PMOS_Y)
box(top, "Metal1", MPS_TIE_X + 0.3, TRACKS["T1"], MPS_TIE_X + 0.7, PMOS_Y + 0.5)
pad("Metal1", "Metal2", MPS_TIE_X + 0.5, TRACKS["T1"])
join("MD", "T1", MPS_TIE_X + 0.5)

# Place the amplifier NMOS row
mnvb = Mos("nmosHV", 3.5, 4, 1, 0.0, NMOS_TOP - 3.5)
mnbp = Mos("nmosHV", 8, 4, 1, 10.56, NMOS_TOP - 8)
mnbf = Mos("nmosHV", 8, 4, 1, 16.74, NMOS_TOP - 8)
mnt = Mos("nmosHV", 8, 4, 1, 28.06, NMOS_TOP - 8)
mn1 = Mos("nmosHV", 4, 10, 1, 34.24, NMOS_TOP - 4)
mn2 = Mos("nmosHV", 4, 10, 1, 46.42, NMOS_TOP - 4)
mnc1 = Mos("nmosHV", 20, 1, 2, 58.6, NMOS_TOP - 10)
mnc2 = Mos("nmosHV", 20, 1, 2, 63.16, NMOS_TOP - 10)
mnb1 = Mos("nmosHV", 10, 2, 1, 67.72, NMOS_TOP - 10)
mnb2 = Mos("nmosHV", 10, 2, 1, 71.9, NMOS_TOP - 10)

terminals(mnvb, NMOS_TOP, ("VSS", "N1"), ("CASN", "N2"))
terminals(mnbp, NMOS_TOP, ("VSS", "N1"), ("CASP", "N2"))
terminals(mnbf, NMOS_TOP, ("VSS", "N1"), ("PF", "N2"))
terminals(mnt, NMOS_TOP, ("VSS", "N1"), ("TAIL", "N2"))
terminals(mn1, NMOS_TOP, ("TAIL", "N2"), ("FOLD", "N3"))
terminals(mn2, NMOS_TOP, ("TAIL", "N2"), ("OP", "N3"))
terminals(mnc1, NMOS_TOP, ("NBOT", "N2"), ("NGATE", "N3"))
terminals(mnc2, NMOS_TOP, ("ON", "N3"), ("GUP", "N4"))
terminals(mnb1, NMOS_TOP, ("VSS", "N1"), ("NBOT", "N2"))
terminals(mnb2, NMOS_TOP, ("VSS", "N1"), ("ON", "N3"))

gate(mnvb, -1, "CASN", "B2")
for device in (mnbp, mnbf, mnt):
    gate(device, -1, "VBN", "B1")

# Take VCOL over the PMOS row on Metal4 and drop it onto MN1's gate strap
y = strap(mn1.gate_left, mn1.gate_right, mn1.y, -1)
kit.via_stack(top, "Metal1", "Metal3", mn1.centre - HALF, y - HALF, mn1.centre + HALF, y + HALF)
box(top, "Metal3", mn1.centre - HALF, y - HALF, mn1.centre + HALF, VCOL_HOP_Y + HALF)
for x in (VCOL_X, mn1.centre):
    kit.via_stack(top, "Metal3", "Metal4", x - HALF, VCOL_HOP_Y - HALF, x + HALF, VCOL_HOP_Y + HALF)
box(top, "Metal4", VCOL_X - HALF, VCOL_HOP_Y - HALF, mn1.centre + HALF, VCOL_HOP_Y + HALF)
gate(mn2, -1, "MD", "B4")
for device in (mnc1, mnc2):
    gate(device, -1, "CASN", "B2")
for device in (mnb1, mnb2):
    gate(device, -1, "NGATE", "B1")

# Tie the substrate under the NMOS row
kit.place(top, kit.device(layout, "ptap1", w="81u", l="1u"), -4.0, PTAP_Y)
for x in (-1.0, 76.0):
    box(top, "Metal1", x - HALF, PTAP_Y + 0.5, x + HALF, TRACKS["N1"])
    pad("Metal1", "Metal2", x, TRACKS["N1"])
    join("VSS", "N1", x)

# Join the channels
riser("CASN", 3.5, ["T2", "N2", "B2"])
riser("CASP", 12.0, ["TC2", "T2", "N2"])
riser("PF", 22.5, ["TC1", "T2", "N2"])
riser("FOLD", 43.0, ["T2", "N3"])
riser("OP", 53.0, ["T3", "N3"])
riser("NGATE", 59.3, ["T4", "N3", "B1"])
riser("GUP", 64.0, ["T4", "N4"])
riser("MD", 71.7, ["T1", "B4"])

# Place the compensation capacitor
print("gd_up: compensation capacitor")
kit.place(top, kit.device(layout, "cmim", w="32u", l="32u"), CAP_X, CAP_Y)
gup_y = TRACKS["T4"]
kit.via_stack(top, "Metal2", "Metal5", GUP_STACK_X - HALF, gup_y - HALF, GUP_STACK_X + HALF, gup_y + HALF)
join("GUP", "T4", GUP_STACK_X)

# Bring the top plate out on TopMetal1 and the bottom plate on Metal5
box(top, "Metal5", 89.0, gup_y - 0.8, 90.7, gup_y + 0.8)
kit.via_stack(top, "Metal5", "TopMetal1", 89.37, gup_y - 0.63, 90.63, gup_y + 0.63)
box(top, "TopMetal1", 89.2, gup_y - 1.0, CAP_X + 0.6, gup_y + 1.0)
x, y = VDD_STACK
kit.via_stack(top, "Metal1", "Metal5", x - HALF, y - HALF, x + HALF, y + HALF)
box(top, "Metal5", x - HALF, y - 0.5, CAP_X - 0.5, y + 0.5)

# Draw the tracks
for (net, track), xs in segments.items():
    level = TRACKS[track]
    box(top, "Metal2", min(xs) - HALF, level - HALF, max(xs) + HALF, level + HALF)

# Draw the wells and thick oxide. Both VDD well boxes share one left edge, because the deck derives nBuLay
# 1 um inside every well and a step there leaves a notch beside the rail's own nBuLay that fails NBL.b.
box(top, "NWell", -4.0, -2.12, 87.76, 2 * ROW + 0.5 + 0.62)
box(top, "NWell", -4.0, PMOS_Y - 0.62, 69.34, -2.12)
box(top, "NWell", 71.38, PMOS_Y - 0.62, MPS_TIE_X + 1.62, PMOS_Y + 10.62)
box(top, "ThickGateOx", -5.0, PTAP_Y - 1.0, 90.0, 2 * ROW + 1.5)

# Label the ports
kit.port(top, "Metal1", "VDD", RAIL_LEFT + 0.3, 5.0, 0.3)
kit.port(top, "Metal1", "VSS", 0.0, PTAP_Y + 0.5, 0.3)
kit.port(top, "Metal3", "VCOL", VCOL_X, 5.0, 0.3)
kit.port(top, "Metal2", "ISRC", 79.0, TRACKS["T2"], 0.3)
kit.port(top, "Metal2", "GUP", 80.0, TRACKS["T4"], 0.3)
kit.port(top, "Metal2", "VBN", 20.0, TRACKS["B1"], 0.3)
kit.port(top, "Metal2", "VBP", 2.0, TRACKS["TC1"], 0.3)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_up.gds")
