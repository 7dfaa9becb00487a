# Start-up and power-down layout
import sys

import kit
from channel import HALF, Channel
from kit import box

layout, top = kit.new_layout("gd_start")

# Gate tracks over the row, channel under it
TRACKS = {"TC1": 5.5, "TC2": 6.3, "TC3": 7.1, "TC4": 7.9, "C1": -0.9, "C2": -1.7, "C3": -2.5, "C4": -3.3}
ROW_Y = 0.0
RAIL_Y = -4.9
LEFT = 0.0
BOTTOM = RAIL_Y - 0.03

WELL = (-7.0, ROW_Y - 1.0, 12.52, ROW_Y + 5.0)
WELL_TIE_X = 1.0
RAIL = (12.6, 36.2)

# VPROT filter over the row: R2 under C2 on the left, R1 under C1 on the right, the two bottom plates
# joined as one VSS plate. Each resistor has both ends on its lower edge, at END_LEFT and END_RIGHT from
# its origin.
RESISTOR_Y = 10.2
CAP_Y = 9.8
CAP_SIDE = 23.0
C2_X = -8.45
C1_X = C2_X + CAP_SIDE + 1.4
RESISTOR_INSET = 0.6
END_LEFT, END_RIGHT, END_Y = 0.25, 21.33, -0.28
PLATE_MARGIN = 0.6
VPROT_X = C2_X + RESISTOR_INSET + END_LEFT
DRIVE_X = C1_X + RESISTOR_INSET + END_RIGHT
MIDDLE_ISLAND_X = 27.0
VSS_TAB = (38.3, 40.3)

# Each hold output rises 0.6 um beside its drain strip, which keeps its Via2 off the strip's Via1.
HOLD_RISER_OFFSET = 0.6

channel = Channel(top, TRACKS)

# Place the row, each inverter's NMOS mirroring its PMOS about the well edge
print("gd_start: devices")
devices = {}
for name, kind, width, length, x in [
        ("MPBYPASS", "pmosHV", 20, 0.5, -6.0), ("MOFFGUP", "pmosHV", 1, 1, 3.0), ("MPENI", "pmosHV", 2, 0.4, 5.88),
        ("MPPROT", "pmosHV", 4, 0.4, 8.16), ("MPENB", "pmosHV", 2, 0.4, 10.44), ("MNENB", "nmosHV", 1, 0.45, 13.52),
        ("MNPROT", "nmosHV", 2, 0.45, 15.85), ("MNENI", "nmosHV", 1, 0.45, 18.18), ("MOFFGCOL", "nmosHV", 1, 1, 20.51),
        ("MOFFGDN", "nmosHV", 1, 1, 23.69), ("MOFFG1", "nmosHV", 1, 1, 26.87), ("MOFFG2", "nmosHV", 1, 1, 30.05),
        ("MOFFG3", "nmosHV", 1, 1, 33.23)]:
    fingers = 5 if name == "MPBYPASS" else 1
    devices[name] = channel.mos(kind, width, length, fingers, x, ROW_Y)

# Run sources and drains down to the channel
holds = ["MOFFGCOL", "MOFFGDN", "MOFFG1", "MOFFG2", "MOFFG3"]
for name, supply, drain in [("MOFFGUP", "VDD", ("GUP", "C2")), ("MPENI", "VDD", ("ENI", "C4")),
                            ("MPPROT", "VDD", ("DRIVE", "C3")), ("MPENB", "VDD", ("ENB", "C2")),
                            ("MNENB", "VSS", ("ENB", "C2")), ("MNPROT", "VSS", ("DRIVE", "C3")),
                            ("MNENI", "VSS", ("ENI", "C4"))] + [(name, "VSS", (name[4:], "C2")) for name in holds]:
    channel.terminals(devices[name], -1, (supply, "C1"), drain)
channel.terminals(devices["MPBYPASS"], -1, ("DRIVE", "C3"), ("VPROT", "C4"))

# Strap the gates up to their tracks
for name in ["MPENB", "MNENB"]:
    channel.gate(devices[name], 1, "EN", "TC1")
for name in ["MPENI", "MPPROT", "MNPROT", "MNENI"] + holds:
    channel.gate(devices[name], 1, "ENB", "TC2")
channel.gate(devices["MOFFGUP"], 1, "ENI", "TC3")
channel.gate(devices["MPBYPASS"], 1, "MIDDLE", "TC4")

# Tie the well to VDD
kit.place(top, kit.device(layout, "ntap1", w="1u", l="4u"), WELL_TIE_X, ROW_Y)
box(top, "Metal1", WELL_TIE_X + 0.3, TRACKS["C1"], WELL_TIE_X + 0.7, ROW_Y + 0.5)
channel.pad("Metal1", "Metal2", WELL_TIE_X + 0.5, TRACKS["C1"])
channel.join("VDD", "C1", WELL_TIE_X + 0.5)
box(top, "NWell", *WELL)

# Tie the substrate under the NMOS and join the VSS track to it at the right end
kit.place(top, kit.device(layout, "ptap1", w=f"{RAIL[1] - RAIL[0]:.2f}u", l="0.78u"), RAIL[0], RAIL_Y)
box(top, "Metal1", RAIL[1] - 0.75, RAIL_Y + 0.5, RAIL[1] - 0.25, TRACKS["C1"])
channel.pad("Metal1", "Metal2", RAIL[1] - 0.5, TRACKS["C1"])
channel.join("VSS", "C1", RAIL[1] - 0.5)

# Place the filter resistors under their capacitors
print("gd_start: VPROT filter")
resistor = kit.device(layout, "rhigh", w="0.5u", l="21u", b="31")
capacitor = kit.device(layout, "cmim", w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
for x in (C2_X, C1_X):
    kit.place(top, resistor, x + RESISTOR_INSET, RESISTOR_Y)
    kit.place(top, capacitor, x, CAP_Y)
end_y = RESISTOR_Y + END_Y

# Drop the middle ends of R1 and R2 to the MIDDLE track
for x in (C2_X + RESISTOR_INSET + END_RIGHT, C1_X + RESISTOR_INSET + END_LEFT):
    box(top, "Metal1", x - 0.13, TRACKS["TC4"], x + 0.13, end_y)
    channel.pad("Metal1", "Metal2", x, TRACKS["TC4"])
    channel.join("MIDDLE", "TC4", x)

# Take C1's top plate down to the MIDDLE track through a Metal5 island below the bottom plate
top_plate = CAP_Y + 0.36
island_y = TRACKS["TC4"]
box(top, "Metal5", MIDDLE_ISLAND_X - 0.85, island_y - 0.8, MIDDLE_ISLAND_X + 0.85, island_y + 0.8)
kit.via_stack(top, "Metal5", "TopMetal1", MIDDLE_ISLAND_X - 0.63, island_y - 0.63,
              MIDDLE_ISLAND_X + 0.63, island_y + 0.63)
box(top, "TopMetal1", MIDDLE_ISLAND_X - 1.0, island_y - 1.0, MIDDLE_ISLAND_X + 1.0, top_plate + 1.0)
kit.via_stack(top, "Metal2", "Metal5", MIDDLE_ISLAND_X - HALF, island_y - HALF,
              MIDDLE_ISLAND_X + HALF, island_y + HALF)
channel.join("MIDDLE", "TC4", MIDDLE_ISLAND_X)

# Run VPROT from R2's outer end past C2's top plate and the bypass drains to the bottom edge
channel.pad("Metal1", "Metal3", VPROT_X, end_y)
vprot_island_y = 6.3
box(top, "Metal5", VPROT_X - 0.85, vprot_island_y - 0.8, VPROT_X + 0.85, vprot_island_y + 0.8)
kit.via_stack(top, "Metal5", "TopMetal1", VPROT_X - 0.63, vprot_island_y - 0.63,
              VPROT_X + 0.63, vprot_island_y + 0.63)
box(top, "TopMetal1", VPROT_X - 1.0, vprot_island_y - 1.0, VPROT_X + 1.0, top_plate + 1.0)
kit.via_stack(top, "Metal3", "Metal5", VPROT_X - HALF, vprot_island_y - HALF,
              VPROT_X + HALF, vprot_island_y + HALF)
channel.riser("VPROT", VPROT_X, ["C4"], reach=[BOTTOM + HALF, end_y])

# Bring DRIVE up beside the row to R1's outer end
channel.pad("Metal1", "Metal3", DRIVE_X, end_y)
channel.riser("DRIVE", DRIVE_X, ["C3"], reach=[end_y])

# Join the two bottom plates, then the plate to the rail through a Metal5 tab down the right side
plate_bottom = CAP_Y - PLATE_MARGIN
box(top, "Metal5", C2_X + CAP_SIDE, plate_bottom, C1_X, CAP_Y + CAP_SIDE + PLATE_MARGIN)
box(top, "Metal5", VSS_TAB[0], RAIL_Y, VSS_TAB[1], plate_bottom + 1.0)
kit.via_stack(top, "Metal1", "Metal5", VSS_TAB[0], RAIL_Y, VSS_TAB[1], RAIL_Y + 0.78)
box(top, "Metal1", RAIL[1] - 0.5, RAIL_Y, VSS_TAB[1], RAIL_Y + 0.78)

# Take the outputs down to the bottom edge
print("gd_start: channel")
channel.riser("ENB", 12.52, ["TC2", "C2"], reach=[BOTTOM + HALF])
channel.riser("ENI", 5.28, ["TC3", "C4"], reach=[BOTTOM + HALF])
for name in holds:
    channel.riser(name[4:], devices[name].strips[1] + HOLD_RISER_OFFSET, ["C2"], reach=[BOTTOM + HALF])

# Run the labelled tracks out to the left edge
for net, track in [("VDD", "C1"), ("GUP", "C2"), ("EN", "TC1")]:
    channel.join(net, track, LEFT + HALF)
channel.draw()

box(top, "ThickGateOx", WELL[0] - 0.5, WELL[1] - 0.5, RAIL[1], WELL[3])

# Label the ports
for net, track in [("VDD", "C1"), ("GUP", "C2"), ("EN", "TC1")]:
    kit.port(top, "Metal2", net, LEFT + 0.2, TRACKS[track], 0.3)
kit.port(top, "Metal1", "VSS", RAIL[1] - 0.4, RAIL_Y + 0.39, 0.3)
for net, x in [("ENB", 12.52), ("ENI", 5.28), ("VPROT", VPROT_X)] + [
        (name[4:], devices[name].strips[1] + HOLD_RISER_OFFSET) for name in holds]:
    kit.port(top, "Metal3", net, x, BOTTOM + 0.2, 0.3)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_start.gds")
