# Reference cell layout
import sys

import kit
from channel import HALF, Channel
from kit import box

layout, top = kit.new_layout("gd_ref")

# Gate tracks over the PMOS row, PMOS and NMOS channels, gate tracks under the NMOS row, and the two lines
# inside the ring
TRACKS = {"TC1": 11.4, "TC2": 12.2, "TC3": 13.0, "TC4": 13.8,
          "T1": -0.9, "T2": -1.7, "T3": -2.5, "T4": -3.3, "T5": -4.1,
          "N5": -4.9, "N4": -5.7, "N3": -6.5, "N2": -7.3, "N1": -8.1,
          "B1": -20.4, "B2": -21.2, "B3": -22.0, "B4": -22.8, "B5": -23.6,
          "L1": -23.0, "L2": -23.8}
PMOS_Y = 0.0
NMOS_TOP = -8.9
RAIL_Y = -25.0
LEFT = -1.5
TOP = TRACKS["TC4"] + HALF
BOTTOM = RAIL_Y - 0.5

# The input pair's well on TAIL keeps 2.5 um from the VDD wells, which covers NW.b1 and the 3.2 um between
# the nBuLay that the deck derives 1 um inside each well (NBL.c).
WELLS = {"VDD": [(-1.0, 60.28), (80.64, 109.88)], "TAIL": [(62.78, 78.14)]}
WELL_Y = (PMOS_Y - 1.0, PMOS_Y + 11.0)

# Every PMOS must lie within 20 um of a well tie (LU.a), so one tie splits the VBP mirror group after MBPN and
# one splits the amplifier's PMOS between the MPT and MPC pairs.
VDD_TIES = [0.0, 34.66, 58.28, 94.76]
TAIL_TIE = 63.78

# Ring around the series and protection devices, closed at the bottom by the substrate rail
RING = (57.2, 79.78, -7.92)
RING_SIDE = 0.78
SERIES_Y = -22.2

# The compensation capacitor lies over the amplifier's PMOS and the ring, where its bottom plate on VSS
# shields them from the GCOL plate above.
CAP_X, CAP_Y = 80.6, -24.4
CAP_TAB_Y = 3.0

# Ports on tracks run out to the left edge, ports on risers end at the top edge
EDGE_TRACKS = [("VDD", "T1"), ("EN", "TC1"), ("VCP", "TC2"), ("VGN", "TC4"), ("ENB", "B3"), ("VCN", "B4"),
               ("VBN", "B5")]
VBP_X, MD_X = 14.0, 62.0

channel = Channel(top, TRACKS)

# Place the PMOS row
print("gd_ref: PMOS row")
p = {}
for name, width, length, fingers, x in [
        ("MOFFCP", 2, 0.5, 1, 2.0), ("MBCP", 6, 4, 1, 4.68), ("MOFFBP", 2, 0.5, 1, 10.86),
        ("MBP", 16, 4, 2, 13.54), ("MBPN", 16, 4, 2, 24.1), ("MBPC", 16, 4, 2, 37.16), ("MTAIL", 16, 4, 2, 47.72),
        ("MINF", 10, 4, 1, 66.28), ("MINR", 10, 4, 1, 72.46),
        ("MPTO", 20, 2, 2, 81.64), ("MPTD", 20, 2, 2, 88.2), ("MPCO", 20, 2, 2, 97.26), ("MPCD", 20, 2, 2, 103.82)]:
    p[name] = channel.mos("pmosHV", width, length, fingers, x, PMOS_Y)

for name, drain in [("MOFFCP", ("VCP", "T2")), ("MBCP", ("VCP", "T2")), ("MOFFBP", ("VBP", "T2")),
                    ("MBP", ("VBP", "T2")), ("MBPN", ("VBN", "T2")), ("MBPC", ("VCN", "T3")),
                    ("MTAIL", ("TAIL", "T2")), ("MPTO", ("OP", "T2")), ("MPTD", ("OPD", "T3"))]:
    channel.terminals(p[name], -1, ("VDD", "T1"), drain)
channel.terminals(p["MINF"], -1, ("TAIL", "T2"), ("ON", "T3"))
channel.terminals(p["MINR"], -1, ("TAIL", "T2"), ("OND", "T4"))
channel.terminals(p["MPCO"], -1, ("OP", "T2"), ("GCOL", "T5"))
channel.terminals(p["MPCD"], -1, ("OPD", "T3"), ("MIR", "T4"))

for name, net, track in [("MOFFCP", "EN", "TC1"), ("MBCP", "VCP", "TC2"), ("MOFFBP", "EN", "TC1"),
                         ("MBP", "VBP", "TC1"), ("MBPN", "VBP", "TC1"), ("MBPC", "VBP", "TC1"),
                         ("MTAIL", "VBP", "TC1"), ("MINF", "MD", "TC3"), ("MINR", "VGN", "TC4"),
                         ("MPTO", "MIR", "TC1"), ("MPTD", "MIR", "TC1"), ("MPCO", "VCP", "TC2"),
                         ("MPCD", "VCP", "TC2")]:
    channel.gate(p[name], 1, net, track)

# Tie the wells to their nets
tie = kit.device(layout, "ntap1", w="1u", l="10u")
for x, net, track in [(x, "VDD", "T1") for x in VDD_TIES] + [(TAIL_TIE, "TAIL", "T2")]:
    kit.place(top, tie, x, PMOS_Y)
    box(top, "Metal1", x + 0.3, TRACKS[track], x + 0.7, PMOS_Y + 0.5)
    channel.pad("Metal1", "Metal2", x + 0.5, TRACKS[track])
    channel.join(net, track, x + 0.5)
for spans in WELLS.values():
    for left, right in spans:
        box(top, "NWell", left, WELL_Y[0], right, WELL_Y[1])

# Place the NMOS row, tops aligned
print("gd_ref: NMOS row")
n = {}
for name, width, length, fingers, x in [
        ("MBNC", 8, 4, 1, 4.68), ("MBGEN", 4, 1, 1, 10.86), ("MBG", 4.7, 2, 1, 14.04), ("MBC", 1, 4, 1, 18.22),
        ("MOFFCN", 2, 0.5, 1, 24.4), ("MOFFBN", 2, 0.5, 1, 27.08), ("MBN", 8, 4, 1, 29.76),
        ("MSKO", 8, 4, 1, 35.94), ("MSKD", 8, 4, 1, 42.12), ("MNCO", 10, 2, 1, 48.3), ("MNCD", 10, 2, 1, 52.48)]:
    n[name] = channel.mos("nmosHV", width, length, fingers, x, NMOS_TOP - width / fingers)

for name, drain in [("MBNC", ("VCP", "N2")), ("MBG", ("BG", "N3")), ("MBC", ("VCN", "N2")),
                    ("MOFFCN", ("VCN", "N2")), ("MOFFBN", ("VBN", "N2")), ("MBN", ("VBN", "N2")),
                    ("MSKO", ("ON", "N2")), ("MSKD", ("OND", "N3"))]:
    channel.terminals(n[name], 1, ("VSS", "N1"), drain)
channel.terminals(n["MBGEN"], 1, ("VBP", "N2"), ("BG", "N3"))
channel.terminals(n["MNCO"], 1, ("ON", "N2"), ("GCOL", "N5"))
channel.terminals(n["MNCD"], 1, ("OND", "N3"), ("MIR", "N4"))

for name, net, track in [("MBNC", "VBN", "B5"), ("MBGEN", "EN", "B1"), ("MBG", "VGN", "B2"), ("MBC", "VCN", "B4"),
                         ("MOFFCN", "ENB", "B3"), ("MOFFBN", "ENB", "B3"), ("MBN", "VBN", "B5"),
                         ("MSKO", "VBN", "B5"), ("MSKD", "VBN", "B5"), ("MNCO", "VCN", "B4"),
                         ("MNCD", "VCN", "B4")]:
    channel.gate(n[name], -1, net, track)

# Tie the substrate along the bottom and join the VSS track to it at the left end
rail_right = CAP_X + 5.0
kit.place(top, kit.device(layout, "ptap1", w=f"{rail_right - LEFT - 0.03:.2f}u", l="0.78u"), LEFT + 0.03, RAIL_Y)
box(top, "Metal1", LEFT, RAIL_Y + 0.09, LEFT + 0.3, RAIL_Y + 0.69)
box(top, "Metal1", -0.65, RAIL_Y + 0.5, -0.15, TRACKS["N1"])
channel.pad("Metal1", "Metal2", -0.4, TRACKS["N1"])
channel.join("VSS", "N1", -0.4)

# Place the series and protection devices in their ring
print("gd_ref: series and protection devices")
ring_left, ring_right, ring_top = RING
mncs = channel.mos("nmosHV", 80, 1, 8, ring_left + RING_SIDE + 1.5, SERIES_Y)
mncp = channel.mos("nmosHV", 6, 2, 1, mncs.right + 2.0, SERIES_Y)
channel.terminals(mncs, -1, ("MD", "L2"), ("SD", "L1"))
channel.terminals(mncp, -1, ("SD", "L1"), ("VCOL", "L1"))
gcol_y = channel.strap(mncs.gate_left, mncs.gate_right, mncs.top, 1)
vprot_y = channel.strap(mncp.gate_left, mncp.gate_right, mncp.top, 1)

# Draw three sides of the ring on the rail
for side in [(ring_left, RAIL_Y + 0.5, ring_left + RING_SIDE, ring_top),
             (ring_right - RING_SIDE, RAIL_Y + 0.5, ring_right, ring_top),
             (ring_left, ring_top - RING_SIDE, ring_right, ring_top)]:
    box(top, "Activ", *side)
    box(top, "Metal1", *side)
    box(top, "pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)

# Contact the sides, the upright ones clear of the corners and the rail
for left, bottom, right, top_edge in [(ring_left, RAIL_Y + 1.0, ring_left + RING_SIDE, ring_top - 1.0),
                                      (ring_right - RING_SIDE, RAIL_Y + 1.0, ring_right, ring_top - 1.0),
                                      (ring_left, ring_top - RING_SIDE, ring_right, ring_top)]:
    kit.cuts(top, "Cont", left, bottom, right, top_edge)

# The VSS track runs over the ring's top side and is tied to it there.
channel.pad("Metal1", "Metal2", ring_left + 1.5, TRACKS["N1"])
channel.join("VSS", "N1", ring_left + 1.5)

# Join the rows
print("gd_ref: channel")
risers = [("VCP", 8.0, ["TC2", "T2", "N2"]), ("EN", 10.3, ["TC1", "B1"]), ("VGN", 15.9, ["TC4", "B2"]),
          ("VCN", 23.65, ["T3", "N2", "B4"]), ("VBN", 31.4, ["T2", "N2", "B5"]),
          ("ON", 56.4, ["T3", "N2"]), ("OND", 57.4, ["T4", "N3"]), ("MIR", 78.5, ["TC1", "T4", "N4"])]
for net, x, tracks in risers:
    channel.riser(net, x, tracks)
channel.riser("VBP", VBP_X, ["TC1", "T2", "N2"], reach=[TOP - HALF])
channel.riser("MD", MD_X, ["TC3", "L2"], reach=[TOP - HALF])

# Take the ring's nets out on risers
gcol_x, vprot_x, vcol_x = mncs.centre, mncp.centre, mncp.strips[1]
channel.pad("Metal1", "Metal2", gcol_x, gcol_y)
channel.riser("GCOL", gcol_x, ["T5", "N5"], extra=[gcol_y], reach=[TOP - HALF])
channel.pad("Metal1", "Metal2", vprot_x, vprot_y)
channel.riser("VPROT", vprot_x, [], extra=[vprot_y], reach=[TOP - HALF])
channel.riser("VCOL", vcol_x, ["L1"], reach=[BOTTOM + HALF])

# Run the labelled tracks out to the left edge
for net, track in EDGE_TRACKS:
    channel.join(net, track, LEFT + HALF)
channel.draw()

# Place the compensation capacitor, top plate to GCOL through a TopMetal1 tab
print("gd_ref: compensation capacitor")
kit.place(top, kit.device(layout, "cmim", w="31.6u", l="31.6u"), CAP_X, CAP_Y)
kit.via_stack(top, "Metal3", "Metal5", gcol_x - HALF, CAP_TAB_Y - HALF, gcol_x + HALF, CAP_TAB_Y + HALF)
box(top, "Metal5", gcol_x - 0.85, CAP_TAB_Y - 0.8, gcol_x + 0.85, CAP_TAB_Y + 0.8)
kit.via_stack(top, "Metal5", "TopMetal1", gcol_x - 0.63, CAP_TAB_Y - 0.63, gcol_x + 0.63, CAP_TAB_Y + 0.63)
box(top, "TopMetal1", gcol_x - 1.0, CAP_TAB_Y - 1.0, CAP_X + 0.6, CAP_TAB_Y + 1.0)

# Join the bottom plate to the substrate rail under it
kit.via_stack(top, "Metal1", "Metal5", CAP_X + 2.0, RAIL_Y + 0.09, CAP_X + 4.0, RAIL_Y + 0.69)

# Cover every device with thick oxide
box(top, "ThickGateOx", LEFT + 0.2, BOTTOM, WELLS["VDD"][1][1] + 0.6, WELL_Y[1])

# Label the ports
for net, track in EDGE_TRACKS:
    kit.port(top, "Metal2", net, LEFT + 0.2, TRACKS[track], 0.3)
kit.port(top, "Metal1", "VSS", LEFT + 0.2, RAIL_Y + 0.39, 0.3)
for net, x in [("VBP", VBP_X), ("MD", MD_X), ("GCOL", gcol_x), ("VPROT", vprot_x)]:
    kit.port(top, "Metal3", net, x, TOP - 0.2, 0.3)
kit.port(top, "Metal3", "VCOL", vcol_x, BOTTOM + 0.2, 0.3)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_ref.gds")
