# Start-up and power-down layout
import sys

import kit
from channel import HALF, Channel
from kit import box

layout, top = kit.new_layout("gd_start")

# Gate tracks over the row, channel under it
TRACKS = {"TC1": 5.5, "TC2": 6.3, "TC3": 7.1, "C1": -0.9, "C2": -1.7, "C3": -2.5, "C4": -3.3}
ROW_Y = 0.0
RAIL_Y = -4.9
LEFT = 0.0
TOP = TRACKS["TC3"] + HALF
BOTTOM = RAIL_Y - 0.03

WELL = (LEFT, ROW_Y - 1.0, 12.52, ROW_Y + 5.0)
WELL_TIE_X = 1.0
RAIL = (12.6, 36.2)

# Each hold output rises 0.6 um beside its drain strip, which keeps its Via2 off the strip's Via1.
HOLD_RISER_OFFSET = 0.6

channel = Channel(top, TRACKS)

# Place the row, each inverter's NMOS mirroring its PMOS about the well edge
print("gd_start: devices")
devices = {}
for name, kind, width, length, x in [
        ("MOFFGUP", "pmosHV", 1, 1, 3.0), ("MPENI", "pmosHV", 2, 0.4, 5.88), ("MPPROT", "pmosHV", 4, 0.4, 8.16),
        ("MPENB", "pmosHV", 2, 0.4, 10.44), ("MNENB", "nmosHV", 1, 0.45, 13.52), ("MNPROT", "nmosHV", 2, 0.45, 15.85),
        ("MNENI", "nmosHV", 1, 0.45, 18.18), ("MOFFGCOL", "nmosHV", 1, 1, 20.51), ("MOFFGDN", "nmosHV", 1, 1, 23.69),
        ("MOFFG1", "nmosHV", 1, 1, 26.87), ("MOFFG2", "nmosHV", 1, 1, 30.05), ("MOFFG3", "nmosHV", 1, 1, 33.23)]:
    devices[name] = channel.mos(kind, width, length, 1, x, ROW_Y)

# Run sources and drains down to the channel
holds = ["MOFFGCOL", "MOFFGDN", "MOFFG1", "MOFFG2", "MOFFG3"]
for name, supply, drain in [("MOFFGUP", "VDD", ("GUP", "C2")), ("MPENI", "VDD", ("ENI", "C4")),
                            ("MPPROT", "VDD", ("VPROT", "C3")), ("MPENB", "VDD", ("ENB", "C2")),
                            ("MNENB", "VSS", ("ENB", "C2")), ("MNPROT", "VSS", ("VPROT", "C3")),
                            ("MNENI", "VSS", ("ENI", "C4"))] + [(name, "VSS", (name[4:], "C2")) for name in holds]:
    channel.terminals(devices[name], -1, (supply, "C1"), drain)

# Strap the gates up to their tracks
for name in ["MPENB", "MNENB"]:
    channel.gate(devices[name], 1, "EN", "TC1")
for name in ["MPENI", "MPPROT", "MNPROT", "MNENI"] + holds:
    channel.gate(devices[name], 1, "ENB", "TC2")
channel.gate(devices["MOFFGUP"], 1, "ENI", "TC3")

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

# Take the outputs down to the bottom edge
print("gd_start: channel")
channel.riser("ENB", 12.52, ["TC2", "C2"], reach=[BOTTOM + HALF])
channel.riser("ENI", 5.28, ["TC3", "C4"], reach=[BOTTOM + HALF])
channel.riser("VPROT", 15.25, ["C3"], reach=[BOTTOM + HALF])
for name in holds:
    channel.riser(name[4:], devices[name].strips[1] + HOLD_RISER_OFFSET, ["C2"], reach=[BOTTOM + HALF])

# Run the labelled tracks out to the left edge
for net, track in [("VDD", "C1"), ("GUP", "C2"), ("EN", "TC1")]:
    channel.join(net, track, LEFT + HALF)
channel.draw()

box(top, "ThickGateOx", LEFT + 0.2, WELL[1] - 0.5, RAIL[1], WELL[3])

# Label the ports
for net, track in [("VDD", "C1"), ("GUP", "C2"), ("EN", "TC1")]:
    kit.port(top, "Metal2", net, LEFT + 0.2, TRACKS[track], 0.3)
kit.port(top, "Metal1", "VSS", RAIL[1] - 0.4, RAIL_Y + 0.39, 0.3)
for net, x in [("ENB", 12.52), ("ENI", 5.28), ("VPROT", 15.25)] + [
        (name[4:], devices[name].strips[1] + HOLD_RISER_OFFSET) for name in holds]:
    kit.port(top, "Metal3", net, x, BOTTOM + 0.2, 0.3)

kit.write(layout, sys.argv[1] if len(sys.argv) > 1 else "build/gds/gd_start.gds")
