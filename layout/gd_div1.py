# Divider stage 1 layout
import sys

import kit
from kit import box

layout, top = kit.new_layout("gd_div1")
contact = kit.device(layout, "via_stack", b_layer="GatPoly", t_layer="Metal1")

# unit array, devices C, B and A stacked upward
PATTERN = "DRHRRHRD"
ROWS = 2
COLUMN = 36.0
ROW = 46.0
DEVICE = 12.0
STRIPS = [0.15, 10.53, 20.91, 31.29]

# row lines above each row, on Metal2
GATE_LINE = (36.2, 37.2)
DRAIN_LINES = {"R": (37.8, 39.8), "H": (40.4, 42.4)}

# VSS bars and plane
BAR = (-2.6, -0.6)
ARRAY_LEFT = -3.0
ARRAY_RIGHT = (len(PATTERN) - 1) * COLUMN + 33.78
PLANE = (BAR[0], ROWS * ROW + BAR[1])

# channel tracks on Metal2, risers on Metal3
TRACKS = ["VSS", "IREF", "MD", "G1", "SD", "ISNK", "VPROT", "VDD", "TAIL", "ON", "OND", "MIR", "OP", "OPD",
          "VBN", "VBP", "VCN", "VCP"]
PORTS = ["IREF", "ISNK", "G1", "VPROT", "VDD", "VBN", "VBP", "VCN", "VCP"]
TRACK_PITCH = 1.6
PORT_X = -14.0
track_y = {net: -5.0 - index * TRACK_PITCH for index, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS}

# loop row
LOOP_TOP = -36.0
LOOP_TIE = -49.2


def strip(x, bottom, top_edge):
    box(top, "Metal1", x - 0.08, bottom, x + 0.08, top_edge)


def drop(net, x, y):
    # run Metal3 from y to the track
    level = track_y[net]
    box(top, "Metal3", x - 0.3, min(y, level - 0.4), x + 0.3, max(y, level + 0.4))
    kit.cuts(top, "Via2", x - 0.3, level - 0.4, x + 0.3, level + 0.4)
    track_x[net].append(x)


def riser(net, x, y):
    # lift a Metal1 pin to Metal3
    box(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(top, "Metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drop(net, x, y - 0.3)


def mos(kind, width, length, fingers, x, gate_net, source_net, drain_net):
    height = width / fingers
    pitch = length + 0.38
    y = LOOP_TOP - height
    kit.place(top, kit.device(layout, kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)
    strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
    sources, drains = strips[0::2], strips[1::2]

    # strap the gate above the Activ
    box(top, "GatPoly", x - 1.1, LOOP_TOP + 0.18, x + 0.34 + (fingers - 1) * pitch + length, LOOP_TOP + 0.68)
    kit.place(top, contact, x - 0.85, LOOP_TOP + 0.43)

    # take sources down and drains up
    for centre in sources:
        strip(centre, y - 1.4, y)
    for centre in drains:
        strip(centre, LOOP_TOP, LOOP_TOP + 1.4)
    box(top, "Metal1", sources[0] - 0.25, y - 1.4, sources[-1] + 0.25, y - 0.9)
    box(top, "Metal1", drains[0] - 0.25, LOOP_TOP + 0.9, drains[-1] + 0.25, LOOP_TOP + 1.4)

    riser(gate_net, x - 0.85, LOOP_TOP + 0.43)
    riser(source_net, sources[0], y - 1.15)
    riser(drain_net, drains[0], LOOP_TOP + 1.15)
    return sources[0], y - 1.4


def unit(x, y, kind):
    for index in range(3):
        bottom = y + index * DEVICE
        kit.place(top, kit.device(layout, "nmosHV", w="30u", l="10u", ng=3), x, bottom)
        box(top, "GatPoly", x - 1.1, bottom + 10.18, x + 31.1, bottom + 10.68)

        # join the drains to the sources of the device above
        if index < 2:
            for centre in STRIPS[1::2]:
                strip(x + centre, bottom + 10.0, bottom + 10.8)
            for centre in STRIPS[0::2]:
                strip(x + centre, bottom + 11.3, bottom + DEVICE)
            right = x + (33.64 if kind == "D" else 31.37)
            box(top, "Metal1", x + 0.07, bottom + 10.8, right, bottom + 11.3)

    # join the gates on a spine
    box(top, "GatPoly", x - 1.1, y + 10.18, x - 0.6, y + 35.2)
    kit.place(top, contact, x - 0.85, y + 35.2)

    # take sources of C down to VSS, drains of A up to a bar
    for centre in STRIPS[0::2]:
        strip(x + centre, y + BAR[1], y)
    for centre in STRIPS[1::2]:
        strip(x + centre, y + 34.0, y + 34.9)
    box(top, "Metal1", x + 10.45, y + 34.9, x + 31.37, y + 35.4)

    # A dummy's gate and drain run up to the next VSS bar, and its inner bars reach the tie on its right.
    if kind == "D":
        box(top, "Metal1", x - 1.15, y + 34.95, x - 0.55, y + ROW + BAR[0])
        box(top, "Metal1", x + 20.4, y + 34.9, x + 21.4, y + ROW + BAR[0])
        return

    # drop the gate and drain onto the row lines
    line = DRAIN_LINES[kind]
    box(top, "Metal1", x - 1.15, y + 34.95, x - 0.55, y + GATE_LINE[1])
    kit.cuts(top, "Via1", x - 1.15, y + GATE_LINE[0], x - 0.55, y + GATE_LINE[1])
    box(top, "Metal1", x + 20.4, y + 34.9, x + 21.4, y + line[1])
    kit.cuts(top, "Via1", x + 20.4, y + line[0], x + 21.4, y + line[1])


def guard_ring(left, bottom, right, top_edge):
    sides = [(left, bottom, right, bottom + 0.78), (left, top_edge - 0.78, right, top_edge),
             (left, bottom, left + 0.78, top_edge), (right - 0.78, bottom, right, top_edge)]
    for side in sides:
        box(top, "Activ", *side)
        box(top, "Metal1", *side)
        box(top, "pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)

    # contact the sides, corners with the horizontal ones
    for index in range(int((right - left - 0.62) / 0.5) + 1):
        x = left + 0.31 + index * 0.5
        for y in (bottom + 0.31, top_edge - 0.47):
            box(top, "Cont", x, y, x + 0.16, y + 0.16)
    for index in range(int((top_edge - bottom - 2.12) / 0.5) + 1):
        y = bottom + 1.06 + index * 0.5
        for x in (left + 0.31, right - 0.47):
            box(top, "Cont", x, y, x + 0.16, y + 0.16)


# draw the units
print("gd_div1: drawing the unit array")
for row in range(ROWS):
    for column, kind in enumerate(PATTERN):
        unit(column * COLUMN, row * ROW, kind)
box(top, "ThickGateOx", ARRAY_LEFT - 1.0, BAR[0] - 0.4, ARRAY_RIGHT + 1.0, PLANE[1] + 1.6)

# lay VSS bars with a tie under each, stacked up to TopMetal1 at every unit
print("gd_div1: drawing the VSS bars, ties and plane")
bar_tie = kit.device(layout, "ptap1", w=f"{ARRAY_RIGHT - ARRAY_LEFT:.2f}u", l="0.78u")
for row in range(ROWS + 1):
    y = row * ROW
    box(top, "Metal1", ARRAY_LEFT, y + BAR[0], ARRAY_RIGHT, y + BAR[1])
    kit.place(top, bar_tie, ARRAY_LEFT, y - 1.99)
    for column in range(len(PATTERN)):
        x = column * COLUMN
        kit.via_stack(top, "Metal1", "TopMetal1", x + 2.0, y + BAR[0], x + 30.0, y + BAR[1])

# place ties between the columns, Metal1 from bar to bar
column_tie = kit.device(layout, "ptap1", w="0.78u", l="34u")
for row in range(ROWS):
    y = row * ROW
    for column in range(-1, len(PATTERN)):
        x = column * COLUMN + 33.0
        kit.place(top, column_tie, x, y)
        box(top, "Metal1", x + 0.14, y + BAR[1], x + 0.64, y + ROW + BAR[0])

# The plane is a mesh of 20 um stripes, because TopMetal1 wider than 30 um would need slits.
for bottom in (PLANE[0], (PLANE[0] + PLANE[1]) / 2 - 10.0, PLANE[1] - 20.0):
    box(top, "TopMetal1", ARRAY_LEFT, bottom, ARRAY_RIGHT, bottom + 20.0)
for index in range(5):
    left = ARRAY_LEFT + index * (ARRAY_RIGHT - ARRAY_LEFT - 20.0) / 4
    box(top, "TopMetal1", left, PLANE[0], left + 20.0, PLANE[1])

# join the row lines at both ends and take them down to the channel
print("gd_div1: drawing the row lines")
ends = [("IREF", GATE_LINE, 1.6), ("IREF", DRAIN_LINES["R"], 3.2), ("MD", DRAIN_LINES["H"], 4.8)]
for net, (bottom, top_edge), offset in ends:
    left, right = ARRAY_LEFT - offset, ARRAY_RIGHT + offset
    for row in range(ROWS):
        y = row * ROW
        box(top, "Metal2", left - 0.4, y + bottom, right + 0.4, y + top_edge)
        for x in (left, right):
            kit.cuts(top, "Via2", x - 0.4, y + bottom, x + 0.4, y + top_edge)
    for x in (left, right):
        box(top, "Metal3", x - 0.4, track_y[net] - 0.4, x + 0.4, (ROWS - 1) * ROW + top_edge)
        kit.cuts(top, "Via2", x - 0.4, track_y[net] - 0.4, x + 0.4, track_y[net] + 0.4)
        track_x[net].append(x)

# feed the first VSS bar from the channel at the two centre columns
for column in (3, 4):
    drop("VSS", column * COLUMN + 16.0, BAR[1])

# place the amplifier, series and protection devices
print("gd_div1: drawing the loop devices")
vdd_sources = [mos("pmosHV", 20, 2, 2, 2.0, "MIR", "VDD", "OP"),
               mos("pmosHV", 20, 2, 2, 10.0, "MIR", "VDD", "OPD")]
mos("pmosHV", 20, 2, 2, 18.0, "VCP", "OP", "G1")
mos("pmosHV", 20, 2, 2, 26.0, "VCP", "OPD", "MIR")
vdd_sources.append(mos("pmosHV", 16, 4, 2, 34.0, "VBP", "VDD", "TAIL"))
tail_sources = [mos("pmosHV", 10, 4, 1, 52.0, "MD", "TAIL", "ON"),
                mos("pmosHV", 10, 4, 1, 60.0, "IREF", "TAIL", "OND")]
sink_sources = [mos("nmosHV", 8, 4, 1, 72.0, "VBN", "VSS", "ON"),
                mos("nmosHV", 8, 4, 1, 80.0, "VBN", "VSS", "OND")]
mos("nmosHV", 10, 2, 1, 88.0, "VCN", "ON", "G1")
mos("nmosHV", 10, 2, 1, 94.0, "VCN", "OND", "MIR")
mos("nmosHV", 40, 1, 4, 102.0, "G1", "MD", "SD")
mos("nmosHV", 6, 4, 1, 112.0, "VPROT", "SD", "ISNK")
box(top, "ThickGateOx", -1.0, LOOP_TIE - 1.0, 121.0, LOOP_TOP + 3.5)

# draw the VDD and TAIL wells, each tied to its own sources
print("gd_div1: drawing the wells and ties")
for left, right, sources in ((0.0, 45.5, vdd_sources), (50.0, 66.0, tail_sources)):
    box(top, "NWell", left, LOOP_TIE - 0.8, right, LOOP_TOP + 1.0)
    kit.place(top, kit.device(layout, "ntap1", w=f"{right - left - 2.0:g}u", l="1u"), left + 1.0, LOOP_TIE)
    for x, bottom in sources:
        box(top, "Metal1", x - 0.25, LOOP_TIE + 0.5, x + 0.25, bottom)

# tie the substrate under the sinks and cascodes
kit.place(top, kit.device(layout, "ptap1", w="27u", l="0.78u"), 70.0, LOOP_TIE)
for x, bottom in sink_sources:
    box(top, "Metal1", x - 0.25, LOOP_TIE + 0.39, x + 0.25, bottom)

# The series and protection devices get a ring of their own, because the protection drain is the ISNK pin.
guard_ring(99.0, LOOP_TIE, 119.28, LOOP_TOP + 2.78)
box(top, "Metal1", 96.0, LOOP_TIE + 0.14, 99.5, LOOP_TIE + 0.64)

# place CC beside the channel, top plate to G1 through a TopMetal1 tab, bottom plate to VSS through Metal5
print("gd_div1: drawing the compensation capacitor")
CC_X, CC_TOP = 170.0, -16.0
kit.place(top, kit.device(layout, "cmim", w="31.6u", l="31.6u"), CC_X, CC_TOP - 31.6)
kit.via_stack(top, "Metal3", "TopMetal1", CC_X + 14.0, CC_TOP + 1.6, CC_X + 17.6, CC_TOP + 4.0)
box(top, "TopMetal1", CC_X + 14.0, CC_TOP - 0.5, CC_X + 17.6, CC_TOP + 4.0)
drop("G1", CC_X + 15.8, CC_TOP + 4.0)
kit.via_stack(top, "Metal3", "Metal5", CC_X + 2.0, CC_TOP + 1.6, CC_X + 6.0, CC_TOP + 4.0)
box(top, "Metal5", CC_X + 2.0, CC_TOP + 0.5, CC_X + 6.0, CC_TOP + 4.0)
drop("VSS", CC_X + 4.0, CC_TOP + 4.0)

# lay the channel tracks and label the ports
print("gd_div1: drawing the channel")
for net in TRACKS:
    left = PORT_X if net in PORTS else min(track_x[net]) - 0.4
    box(top, "Metal2", left, track_y[net] - 0.4, max(track_x[net]) + 0.4, track_y[net] + 0.4)
    if net in PORTS:
        kit.port(top, "Metal2", net, PORT_X + 0.5, track_y[net], size=0.6)
kit.port(top, "TopMetal1", "VSS", (ARRAY_LEFT + ARRAY_RIGHT) / 2, (PLANE[0] + PLANE[1]) / 2)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_div1.gds")
