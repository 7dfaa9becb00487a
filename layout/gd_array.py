# Matched NMOS mirror array layout
import sys

import kit
from kit import box

layout, top = kit.new_layout("gd_array")
transistor = kit.device(layout, "nmosHV", w="30u", l="10u", ng=3)
contact = kit.device(layout, "via_stack", b_layer="GatPoly", t_layer="Metal1")

# core grid from row 0 up, each row padded with a dummy unit at both ends
GRID = ["RMCDCMR", "CRMHMRC", "DHFTFHD", "CRMHMRC", "RMCDCMR"]
ROWS = [f"D{row}D" for row in GRID]
DRAINS = {"R": "IREF", "M": "MDM", "C": "MDC", "H": "MD1", "F": "MD2", "T": "MD3"}

# units of devices C, B and A stacked upward
COLUMNS = len(ROWS[0])
COLUMN = 36.0
ROW = 46.0
DEVICE = 12.0
STRIPS = [0.15, 10.53, 20.91, 31.29]
TOP_ROW = (len(ROWS) - 1) * ROW

# row lines on Metal3 above each row, slot 0 for the gates
LINE_BOTTOM = 36.2
LINE_PITCH = 1.4
LINE_WIDTH = 0.8
SLOTS = {"R": 1, "M": 2, "C": 3, "H": 4, "F": 1, "T": 2}

# Edge dummy devices sit one device pitch beyond the outer units, so row 0 has no VSS bar of its own. Its
# sources join the lower dummies' drains on the inner bar, which is strapped on Metal2.
LOWER_EDGE = -DEVICE
UPPER_EDGE = TOP_ROW + 3 * DEVICE
INNER_BAR = (-1.2, -0.7)
INNER_STRAP = (-2.2, -0.2)

# VSS bars under rows 1 to 4 and beyond the edge dummies
BAR = (-2.6, -0.6)
LOWER_BAR = (LOWER_EDGE - 2.6, LOWER_EDGE - 0.6)
UPPER_BAR = (UPPER_EDGE + 10.8, UPPER_EDGE + 12.8)
ARRAY_LEFT = -3.0
ARRAY_RIGHT = (COLUMNS - 1) * COLUMN + 33.78

# Risers on Metal2 beyond both array ends, the gate's innermost. The gate and the diode drains have risers of
# their own and meet only at the port, so no drain current flows along a gate line.
RISERS = ["GATE", "IREF", "MDM", "MDC", "MD1", "MD2", "MD3"]
RISER_PITCH = 1.6
PORT_Y = 35.0


def strip(x, bottom, top_edge):
    box(top, "Metal1", x - 0.08, bottom, x + 0.08, top_edge)


def device(x, bottom):
    kit.place(top, transistor, x, bottom)
    box(top, "GatPoly", x - 1.1, bottom + 10.18, x + 31.1, bottom + 10.68)


def join(x, bottom):
    # join the drains to the sources of the device above
    for centre in STRIPS[1::2]:
        strip(x + centre, bottom + 10.0, bottom + 10.8)
    for centre in STRIPS[0::2]:
        strip(x + centre, bottom + 11.3, bottom + DEVICE)


def line(slot):
    bottom = LINE_BOTTOM + slot * LINE_PITCH
    return bottom, bottom + LINE_WIDTH


def unit(x, y, kind):
    for index in range(3):
        bottom = y + index * DEVICE
        device(x, bottom)
        if index < 2:
            join(x, bottom)
            box(top, "Metal1", x + 0.07, bottom + 10.8, x + (33.64 if kind == "D" else 31.37), bottom + 11.3)

    # join the gates on a spine
    box(top, "GatPoly", x - 1.1, y + 10.18, x - 0.6, y + 35.2)
    kit.place(top, contact, x - 0.85, y + 35.2)

    # take sources of C down to VSS, drains of A up to a bar
    for centre in STRIPS[0::2]:
        strip(x + centre, y + BAR[1], y)
    for centre in STRIPS[1::2]:
        strip(x + centre, y + 34.0, y + 34.9)

    # A dummy's gate, drain and inner bars run on to the tie at its right, so every terminal is on VSS.
    if kind == "D":
        box(top, "Metal1", x - 1.15, y + 34.9, x + 33.64, y + 35.45)
        return
    box(top, "Metal1", x + 10.45, y + 34.9, x + 31.37, y + 35.4)

    # drop the gate and drain onto the row lines
    for left, right, bottom, (line_bottom, line_top) in ((x - 1.15, x - 0.55, y + 34.95, line(0)),
                                                          (x + 20.4, x + 21.4, y + 34.9, line(SLOTS[kind]))):
        kit.cuts(top, "Via1", left, bottom, right, bottom + 0.5)
        box(top, "Metal2", left, bottom, right, y + line_top)
        kit.cuts(top, "Via2", left, y + line_bottom, right, y + line_top)


def edge_device(x, bottom, lower):
    device(x, bottom)
    kit.place(top, contact, x - 0.85, bottom + 10.43)

    # Below the array the drains go up to the inner bar and the sources down to the bar beneath. Above it,
    # every strip goes up to the bar over the device.
    if lower:
        box(top, "Metal1", x - 1.15, bottom + 10.18, x - 0.55, bottom + 11.3)
        join(x, bottom)
        for centre in STRIPS[0::2]:
            strip(x + centre, bottom - 0.6, bottom)
    else:
        box(top, "Metal1", x - 1.15, bottom + 10.18, x - 0.55, bottom + 10.8)
        for centre in STRIPS:
            strip(x + centre, bottom + 10.0, bottom + 10.8)


def tie_bar(bottom, top_edge):
    box(top, "Metal1", ARRAY_LEFT, bottom, ARRAY_RIGHT, top_edge)
    kit.place(top, bar_tie, ARRAY_LEFT, bottom + 0.61)


# draw the units and the edge dummies
print("gd_array: drawing the unit array")
for row, pattern in enumerate(ROWS):
    for column, kind in enumerate(pattern):
        unit(column * COLUMN, row * ROW, kind)
for column in range(COLUMNS):
    x = column * COLUMN
    edge_device(x, LOWER_EDGE, lower=True)
    edge_device(x, UPPER_EDGE, lower=False)
box(top, "ThickGateOx", ARRAY_LEFT - 1.0, LOWER_BAR[0] - 0.4, ARRAY_RIGHT + 1.0, UPPER_BAR[1] + 0.4)

# lay VSS bars with a tie under each, stacked up to TopMetal1 under every unit column
print("gd_array: drawing the VSS bars, ties and mesh")
bar_tie = kit.device(layout, "ptap1", w=f"{ARRAY_RIGHT - ARRAY_LEFT:.2f}u", l="0.78u")
tie_bar(*LOWER_BAR)
tie_bar(*UPPER_BAR)
box(top, "Metal1", ARRAY_LEFT, INNER_BAR[0], ARRAY_RIGHT, INNER_BAR[1])
box(top, "Metal2", ARRAY_LEFT, INNER_STRAP[0], ARRAY_RIGHT, INNER_STRAP[1])
for row in range(1, len(ROWS)):
    tie_bar(row * ROW + BAR[0], row * ROW + BAR[1])
for column in range(COLUMNS):
    x = column * COLUMN
    kit.cuts(top, "Via1", x + 2.0, INNER_BAR[0], x + 30.0, INNER_BAR[1])
    kit.via_stack(top, "Metal2", "TopMetal1", x + 2.0, INNER_STRAP[0], x + 30.0, INNER_STRAP[1])
    for row in range(1, len(ROWS)):
        kit.via_stack(top, "Metal1", "TopMetal1", x + 2.0, row * ROW + BAR[0], x + 30.0, row * ROW + BAR[1])

# place ties between the columns, each spanning the rows between two tie bars, and Metal1 from end to end
tie_spans = [(LOWER_EDGE, 34.0)] + [(row * ROW, row * ROW + 34.0) for row in range(1, len(ROWS) - 1)]
tie_spans.append((TOP_ROW, UPPER_EDGE + 10.0))
for column in range(-1, COLUMNS):
    x = column * COLUMN + 33.0
    for bottom, top_edge in tie_spans:
        kit.place(top, kit.device(layout, "ptap1", w="0.78u", l=f"{top_edge - bottom:g}u"), x, bottom)
    box(top, "Metal1", x + 0.14, LOWER_BAR[1], x + 0.64, UPPER_BAR[0])

# The mesh is of 20 um stripes, because TopMetal1 wider than 30 um would need slits. The lowest stripe reaches
# the array's edge for the VSS port.
stripes = [LOWER_BAR[0]] + [row * ROW + sum(BAR) / 2 - 10.0 for row in range(1, len(ROWS))]
for bottom in stripes:
    box(top, "TopMetal1", ARRAY_LEFT, bottom, ARRAY_RIGHT, bottom + 20.0)
for column in range(COLUMNS):
    x = column * COLUMN
    box(top, "TopMetal1", x + 6.0, stripes[0], x + 26.0, stripes[-1] + 20.0)

# run each row's lines out to the risers of their nets
print("gd_array: drawing the row lines and risers")
riser_x = {net: (ARRAY_LEFT - (index + 1) * RISER_PITCH, ARRAY_RIGHT + (index + 1) * RISER_PITCH)
           for index, net in enumerate(RISERS)}
riser_lines = {net: [] for net in RISERS}
for row, pattern in enumerate(ROWS):
    nets = {0: "GATE"} | {SLOTS[kind]: DRAINS[kind] for kind in pattern if kind != "D"}
    for slot, net in nets.items():
        bottom, top_edge = (row * ROW + edge for edge in line(slot))
        left, right = riser_x[net]
        box(top, "Metal3", left - 0.4, bottom, right + 0.4, top_edge)
        for x in (left, right):
            kit.cuts(top, "Via2", x - 0.4, bottom, x + 0.4, top_edge)
        riser_lines[net] += [bottom, top_edge]

# draw the risers, the left ones down to the ports
for net in RISERS:
    left, right = riser_x[net]
    box(top, "Metal2", left - 0.4, PORT_Y - 0.4, left + 0.4, max(riser_lines[net]))
    box(top, "Metal2", right - 0.4, min(riser_lines[net]), right + 0.4, max(riser_lines[net]))

# join the gate and the diode drains at the IREF port, and label the ports
for net in ("GATE", "IREF"):
    kit.cuts(top, "Via2", riser_x[net][0] - 0.4, PORT_Y - 0.4, riser_x[net][0] + 0.4, PORT_Y + 0.4)
box(top, "Metal3", riser_x["IREF"][0] - 0.4, PORT_Y - 0.4, riser_x["GATE"][0] + 0.4, PORT_Y + 0.4)
for net in RISERS[1:]:
    kit.port(top, "Metal2", net, riser_x[net][0], PORT_Y, size=0.6)
kit.port(top, "TopMetal1", "VSS", (ARRAY_LEFT + ARRAY_RIGHT) / 2, LOWER_BAR[0] + 0.5)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_array.gds")
