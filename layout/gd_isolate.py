# Sunk loop isolation layout
import sys

import kit
from channel import HALF, Channel
from kit import box

layout, top = kit.new_layout("gd_isolate")

# Gate tracks under the NMOS row, the channel between the rows, and gate tracks over the PMOS row. ISNK's
# gate track runs beside the quiet VBL track and the VDD rail, away from the buffered arm nets.
TRACKS = {"B1": 3.8, "B2": 4.6, "B3": 5.4,
          "M1": 11.7, "M2": 12.5, "M3": 13.3, "M4": 14.1, "M5": 14.9, "M6": 15.7, "M7": 16.5, "M8": 17.3,
          "M9": 18.1, "M10": 18.9,
          "TC1": 24.4, "TC2": 25.2, "TC3": 26.0}
NMOS_TOP = 10.8
PMOS_Y = 19.8
VDD_RAIL_Y = 26.8
RAIL_LEFT, RAIL_RIGHT = 2.2, 64.4
WELL = (RAIL_LEFT - 0.62, PMOS_Y - 1.0, RAIL_RIGHT + 0.62, VDD_RAIL_Y + 1.62)

# Substrate ring around the whole cell
RING = (0.0, 0.0, 78.0, 30.2)
RING_WIDTH = 0.78
TOP = RING[3]

# The resistor lies along the bottom, clear of the thick oxide, PG at its left end and VPROT at its right.
RESISTOR_X, RESISTOR_Y = 3.0, 2.6
RESISTOR_LENGTH = 37.5
PG_X = RESISTOR_X - 0.28
VPROT_X = RESISTOR_X + RESISTOR_LENGTH + 0.28
RESISTOR_HEAD_Y = RESISTOR_Y - 0.25

# Capacitors over the rows: lower left corner of each MIM, side, and the plate taps. Every top plate is
# reached on TopMetal1 from a tap outside all bottom plates.
CAPACITORS = {"CPG": (1.6, 1.0, 26), "CBL": (30.0, 9.0, 18), "CVS": (50.4, 12.0, 14),
              "CGS": (67.0, 12.0, 8), "CP": (66.6, 3.2, 5)}
TAP_Y = 29.0

VSS_STUB_X, VDD_STUB_X = 1.6, 2.3

channel = Channel(top, TRACKS)

# Place the NMOS row, tops aligned
print("gd_isolate: NMOS row")
n = {}
for name, width, length, x in [
        ("MBLS", 1.6, 4, 3.0), ("MVB", 1, 1, 9.2), ("MVA", 2, 10, 12.4), ("MDN", 0.5, 2, 24.6),
        ("MNA", 1, 0.5, 28.8), ("MNB", 1, 0.5, 31.5), ("MNV", 0.4, 20, 34.2), ("MCN1", 1, 1, 56.4),
        ("MCN2", 2, 1, 59.6), ("MCN1S", 1, 0.5, 62.8), ("MGA", 2, 0.5, 65.5), ("MFN", 4, 0.5, 68.2),
        ("MPK", 0.4, 4, 70.9)]:
    n[name] = channel.mos("nmosHV", width, length, 1, x, NMOS_TOP - width)

# The mirror pair keeps its sources on the left strips, as the PMOS pair above it does.
for name, left, right in [
        ("MBLS", ("VSS", "M1"), ("VBL", "M2")), ("MVB", ("LC", "M2"), ("VS", "M3")),
        ("MVA", ("LC", "M2"), ("VSS", "M1")), ("MDN", ("VSS", "M1"), ("A", "M4")),
        ("MNA", ("VSS", "M1"), ("AB", "M5")), ("MNB", ("VSS", "M1"), ("A2", "M9")),
        ("MNV", ("VC", "M4"), ("VSS", "M1")), ("MCN1", ("NN", "M2"), ("N1", "M5")),
        ("MCN2", ("NG", "M3"), ("GS", "M6")), ("MCN1S", ("VSS", "M1"), ("NN", "M2")),
        ("MGA", ("VSS", "M1"), ("NG", "M3")), ("MFN", ("VSS", "M1"), ("GS", "M6")),
        ("MPK", ("VSS", "M1"), ("P", "M4"))]:
    channel.terminals(n[name], 1, left, right)

for name, net, track in [
        ("MBLS", "VBN", "B1"), ("MPK", "VBN", "B1"), ("MVB", "VS", "B2"), ("MVA", "LC", "B3"),
        ("MDN", "ISNK", "B2"), ("MNA", "A", "B3"), ("MNB", "AB", "B2"), ("MNV", "AB", "B2"),
        ("MCN1", "N1", "B3"), ("MCN2", "N1", "B3"), ("MCN1S", "A2", "B2"), ("MGA", "A2", "B2"),
        ("MFN", "P", "B3")]:
    channel.gate(n[name], -1, net, track)

# Place the PMOS row, bottoms aligned
print("gd_isolate: PMOS row")
p = {}
for name, width, length, x in [
        ("MBL", 3.2, 4, 3.0), ("MLP", 3.2, 4, 9.2), ("MDU", 1.6, 1, 24.6), ("MPA", 1, 0.5, 28.8),
        ("MPB", 2, 0.5, 31.5), ("MPV", 2, 0.5, 36.0), ("MCT", 3.2, 4, 44.0), ("MCTS", 1, 0.5, 50.2),
        ("MC1", 1.05, 0.7, 56.7), ("MC2", 0.7, 0.7, 59.9), ("MK", 1, 0.5, 62.8)]:
    p[name] = channel.mos("pmosHV", width, length, 1, x, PMOS_Y)

for name, left, right in [
        ("MBL", ("VDD", "M10"), ("VBL", "M2")), ("MLP", ("VDD", "M10"), ("VS", "M3")),
        ("MDU", ("VDD", "M10"), ("A", "M4")), ("MPA", ("VDD", "M10"), ("AB", "M5")),
        ("MPB", ("VDD", "M10"), ("A2", "M9")), ("MPV", ("VS", "M3"), ("VC", "M4")),
        ("MCT", ("VDD", "M10"), ("TS", "M7")), ("MCTS", ("TS", "M7"), ("T", "M8")),
        ("MC1", ("T", "M8"), ("N1", "M5")), ("MC2", ("T", "M8"), ("GS", "M6")),
        ("MK", ("GS", "M6"), ("VDD", "M10"))]:
    channel.terminals(p[name], -1, left, right)

for name, net, track in [
        ("MBL", "VBL", "TC2"), ("MLP", "VBL", "TC2"), ("MDU", "VBL", "TC2"), ("MCT", "VBL", "TC2"),
        ("MPA", "A", "TC1"), ("MPB", "AB", "TC1"), ("MPV", "AB", "TC1"), ("MCTS", "AB", "TC1"),
        ("MC1", "ISNK", "TC3"), ("MC2", "SD", "TC1"), ("MK", "A2", "TC1")]:
    channel.gate(p[name], 1, net, track)

# Tie the well to VDD along its top and join the VDD track to the rail at the left end
print("gd_isolate: ties and ring")
kit.place(top, kit.device(layout, "ntap1", w=f"{RAIL_RIGHT - RAIL_LEFT:.2f}u", l="1u"), RAIL_LEFT, VDD_RAIL_Y)
box(top, "Metal1", VDD_STUB_X - 0.2, TRACKS["M10"], VDD_STUB_X + 0.2, VDD_RAIL_Y + 0.5)
channel.pad("Metal1", "Metal2", VDD_STUB_X, TRACKS["M10"])
channel.join("VDD", "M10", VDD_STUB_X)
box(top, "NWell", *WELL)

# Draw the contacted substrate ring, its corners contacted with the horizontal sides
left, bottom, right, top_edge = RING
sides = [(left, bottom, right, bottom + RING_WIDTH), (left, top_edge - RING_WIDTH, right, top_edge),
         (left, bottom, left + RING_WIDTH, top_edge), (right - RING_WIDTH, bottom, right, top_edge)]
for side in sides:
    box(top, "Activ", *side)
    box(top, "Metal1", *side)
    box(top, "pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
for edge in sides[:2]:
    kit.cuts(top, "Cont", *edge)
for side_left, side_right in [(left, left + RING_WIDTH), (right - RING_WIDTH, right)]:
    kit.cuts(top, "Cont", side_left, bottom + 1.0, side_right, top_edge - 1.0)

# Join the VSS track to the ring's left side
box(top, "Metal1", left + RING_WIDTH - 0.1, TRACKS["M1"] - 0.2, VSS_STUB_X + 0.2, TRACKS["M1"] + 0.2)
channel.pad("Metal1", "Metal2", VSS_STUB_X, TRACKS["M1"])
channel.join("VSS", "M1", VSS_STUB_X)
channel.join("VSS", "M1", 72.0)

# Place the protection-gate resistor
print("gd_isolate: resistor")
resistor = kit.device(layout, "rhigh", w="0.5u", l=f"{RESISTOR_LENGTH:g}u", b=0)
kit.place(top, resistor, RESISTOR_X, RESISTOR_Y, rotation=3)
kit.via_stack(top, "Metal1", "Metal3", PG_X - HALF, RESISTOR_HEAD_Y - HALF, PG_X + HALF, RESISTOR_HEAD_Y + HALF)
channel.pad("Metal1", "Metal2", VPROT_X, RESISTOR_HEAD_Y)
box(top, "Metal2", VPROT_X - HALF, bottom, VPROT_X + HALF, RESISTOR_HEAD_Y)

# Join the rows
print("gd_isolate: channel")
for net, x, tracks in [("VBL", 8.3, ["M2", "TC2"]), ("VS", 11.4, ["B2", "M3"]), ("LC", 14.0, ["B3", "M2"]),
                       ("A", 28.2, ["B3", "M4", "TC1"]), ("AB", 30.8, ["B2", "M5", "TC1"]),
                       ("N1", 58.84, ["B3", "M5"]), ("A2", 64.7, ["B2", "M9", "TC1"]), ("P", 70.14, ["B3", "M4"])]:
    channel.riser(net, x, tracks)

# Take the ports on risers to the top edge, and the plates' nets to their taps
channel.riser("PG", PG_X, [], reach=[RESISTOR_HEAD_Y, TOP - HALF])
channel.riser("ISNK", 23.84, ["B2", "TC3"], reach=[TOP - HALF])
channel.riser("VC", 38.8, ["M4"], reach=[TOP - HALF])
channel.riser("SD", 61.9, ["TC1"], reach=[TOP - HALF])
channel.riser("GS", 67.44, ["M6"], reach=[TOP - HALF])
channel.riser("VBL", 44.5, ["TC2"], reach=[TAP_Y])
channel.riser("VS", 52.5, ["M3"], reach=[TAP_Y])

# Run the labelled tracks out to the left edge
EDGE_TRACKS = [("VBN", "B1"), ("VBL", "TC2"), ("VDD", "M10")]
for net, track in EDGE_TRACKS:
    channel.join(net, track, left + HALF)
channel.draw()

# Place the capacitors
print("gd_isolate: capacitors")
for name, (x, y, side) in CAPACITORS.items():
    kit.place(top, kit.device(layout, "cmim", w=f"{side}u", l=f"{side}u"), x, y)

# Stack each bottom plate down to its net
for x, y, lower in [(20.5, TRACKS["M1"], "Metal2"), (34.0, TRACKS["M10"], "Metal2"),
                    (55.6, TRACKS["M1"], "Metal2"), (72.0, TRACKS["M1"], "Metal2"), (70.14, 7.0, "Metal3")]:
    kit.via_stack(top, lower, "Metal5", x - HALF, y - HALF, x + HALF, y + HALF)


def tap(x, y, plate_x, plate_y):
    """Lift a riser to TopMetal1 beside the plates and strap it to the top plate at (plate_x, plate_y)."""
    kit.via_stack(top, "Metal3", "Metal5", x - HALF, y - HALF, x + HALF, y + HALF)
    box(top, "Metal5", x - 0.85, y - 0.8, x + 0.85, y + 0.8)
    kit.via_stack(top, "Metal5", "TopMetal1", x - 0.63, y - 0.63, x + 0.63, y + 0.63)
    box(top, "TopMetal1", min(x, plate_x) - 0.85, min(y, plate_y) - 0.85,
        max(x, plate_x) + 0.85, max(y, plate_y) + 0.85)


# The top plates of CPG, CBL and CVS are tapped above the plates, CGS's above its own plate and CP's to its left.
tap(PG_X, TAP_Y, PG_X, 26.0)
tap(44.5, TAP_Y, 44.5, 26.0)
tap(52.5, TAP_Y, 52.5, 25.0)
tap(67.44, 22.0, 67.44, 19.0)
tap(64.7, 9.2, 67.5, 8.0)

# Cover the transistors and ties with thick oxide, clear of the resistor
box(top, "ThickGateOx", left + 1.2, 3.2, right - 1.3, WELL[3] + 0.5)

# Label the ports
for net, track in EDGE_TRACKS:
    kit.port(top, "Metal2", net, left + 0.2, TRACKS[track], 0.3)
kit.port(top, "Metal1", "VSS", left + 0.39, 5.0, 0.3)
kit.port(top, "Metal2", "VPROT", VPROT_X, bottom + 0.2, 0.3)
for net, x in [("PG", PG_X), ("ISNK", 23.84), ("VC", 38.8), ("SD", 61.9), ("GS", 67.44)]:
    kit.port(top, "Metal3", net, x, TOP - 0.2, 0.3)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_isolate.gds")
