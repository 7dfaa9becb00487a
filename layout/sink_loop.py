# Sunk equalization loop
import kit
from channel import Channel
from kit import box

# Width of tracks, risers and via pads
WIRE = 0.38
HALF = WIRE / 2

# Lower row (sinks, NMOS cascodes, input pair) and upper row (PMOS on VDD)
NMOS_Y = 4.3
PMOS_Y = 21.5
TRACKS = {
    # gates of the lower row
    "L1": 1.75, "L2": 2.55, "L3": 3.35,
    # channel: lower-row nets, nets of both rows, then PMOS nets
    "B1": 15.1, "B2": 15.9, "M1": 16.7, "M2": 17.5, "M3": 18.3, "T1": 19.1, "T2": 19.9, "T3": 20.7,
    # gates of the upper row
    "U1": 32.7, "U2": 33.5, "U3": 34.3,
}

# Substrate rail along the bottom, n-well rail along the top
VSS_RAIL_X = VSS_RAIL_Y = 0.3
VSS_STUB_X = 0.8
VDD_RAIL_X = (0.9, 36.2)
VDD_RAIL_Y = 34.9
VDD_STUB_X = 1.4

# The n-well encloses its ties by 0.62 um inside thick oxide (NW.e1), which sets the top edge. The upper row
# starts 3 um into the well, so that the well edge shifts MPTO no more than MPTD.
VDD_WELL = (0.28, PMOS_Y - 0.62, 36.82, 36.52)
TOP = VDD_WELL[3]
MIR_RISER_X = 14.72

# Ring of the series and protection devices, 0.7 um clear of both wells (NW.f1). The devices sit 1.6 um in
# from its left side to leave room for their gate contacts.
RING_LEFT = VDD_WELL[2] + 0.7
RING_WIDTH = 0.78
RING_INSET_LEFT = 1.6
RING_INSET_RIGHT = 0.6
SERIES_Y = 2.7
MD_BUS = (1.5, 2.0)
MD_PIN_X = 35.0
G_X = RING_LEFT + 0.39

# PG leaves the ring on its own line over the top rail, ISNK branches off to the detector on the line under it
PG_LINE = 35.9
PG_DROP_X = 59.6
ISNK_LINE = 35.1

# Bias crossings to the catch block on Metal4: VBN from the L1 track, VBP from the U3 track
VBN_DROP_X = 10.6
VBP_DROP_X = 32.2

# Catch block right of the ring: follower and limit, replicas, pin detector and protection-gate latch. Positions
# are from the block's left edge. The lower row is NMOS, with the PMOS on VP and VS in wells of their own, and the
# upper row is PMOS on VDD. The limit hangs from the upper row's top into a well column at the left edge.
CATCH_GAP = 1.0
CATCH_WIDTH = 60.8
CATCH_LOW_Y = 4.4
LIMIT_TOP = PMOS_Y + 8.0
CATCH_TRACKS = {
    # gates under the lower row
    "G1": 1.75, "G2": 2.55,
    # channel: lower-row nets, then upper-row nets
    "C1": 9.1, "C2": 9.9, "C3": 10.7, "C4": 11.5, "C5": 12.3, "C6": 13.1, "C7": 13.9,
    "P1": 19.5, "P2": 20.3,
    # gate of the upper row
    "V1": 34.3,
}
LIMIT_WELL = (0.0, 4.52)
VP_WELL = (15.84, 23.04)
VS_WELL = (37.26, 41.28)
UPPER_WELL_RIGHT = 59.05
LIMIT_TIE_X, VP_TIE_X, VS_TIE_X = 2.9, 21.42, 39.66
VDD_DROPS = [24.5, 46.5]
VSS_DROPS = [36.86, 41.3]
VBN_LANDING = 25.0

# CVS lies over the amplifier and takes VS in from a TopMetal1 tab on its right. CC and CVP lie over the catch
# block, and CVP's tab leaves on its right into VP. Every wire under a plate stays on Metal4 or below.
CVS_X = CVS_Y = 0.9
CVS_TAB = (33.2, CATCH_TRACKS["C4"])
CC_X = 0.6
CVP_X = 34.2
CVP_TAB_X = 51.5

# CSD sits over the block above CVP, its bottom plate joined to CVP's on Metal5, and its tab comes down on
# Metal4 to SD's track over the follower.
CSD_Y = 17.5
CSD_TAB = (55.5, 18.5)
CSD_DROP_X = 3.0


class SinkLoop:
    def __init__(self, name, output):
        self.name, self.output = name, output
        self.layout, self.top = kit.new_layout(name)
        self.contact = kit.device(self.layout, "via_stack", b_layer="GatPoly", t_layer="Metal1")
        self.segments = {}

    def box(self, layer, left, bottom, right, top_edge):
        box(self.top, layer, left, bottom, right, top_edge)

    def pad(self, lower, upper, x, y):
        kit.via_stack(self.top, lower, upper, x - HALF, y - HALF, x + HALF, y + HALF)

    def join(self, net, track, x):
        self.segments.setdefault((net, track), []).append(x)

    def strap(self, device, side):
        """Strap the fingers beyond one Activ edge (side 1 above, -1 below) and contact the strap along its length."""
        edge = device.top if side > 0 else device.y
        return kit.strap(self.top, device.gate_left, device.gate_right, edge, side)

    def gate(self, device, side, net, track):
        """Strap a device and drop a Metal1 stub from the strap centre to a track."""
        y = self.strap(device, side)
        level = TRACKS[track]
        self.box("Metal1", device.centre - 0.13, min(y, level), device.centre + 0.13, max(y, level))
        self.pad("Metal1", "Metal2", device.centre, level)
        self.join(net, track, device.centre)

    def terminals(self, device, edge, even, odd):
        """Run every strip from an Activ edge to its track, even strips to one net and odd strips to the other."""
        for index, x in enumerate(device.strips):
            net, track = even if index % 2 == 0 else odd
            level = TRACKS[track]
            self.box("Metal1", x - 0.08, min(edge, level), x + 0.08, max(edge, level))
            self.pad("Metal1", "Metal2", x, level)
            self.join(net, track, x)

    def end_contact(self, device):
        """Strap the fingers above the Activ and contact the strap left of the device, leaving the strips free."""
        y = device.top + 0.43
        self.box("GatPoly", device.x - 1.1, device.top + 0.15, device.gate_right, device.top + 0.68)
        kit.place(self.top, self.contact, device.x - 0.85, y)
        self.pad("Metal1", "Metal2", device.x - 0.85, y)
        return device.x - 0.85, y

    def ring(self, left, bottom, right, top_edge):
        """Draw a contacted substrate ring, the corners contacted with the horizontal sides."""
        sides = [(left, bottom, right, bottom + RING_WIDTH), (left, top_edge - RING_WIDTH, right, top_edge),
                 (left, bottom, left + RING_WIDTH, top_edge), (right - RING_WIDTH, bottom, right, top_edge)]
        for side in sides:
            self.box("Activ", *side)
            self.box("Metal1", *side)
            self.box("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        for index in range(int((right - left - 0.62) / 0.5) + 1):
            x = left + 0.31 + index * 0.5
            for y in (bottom + 0.31, top_edge - 0.47):
                self.box("Cont", x, y, x + 0.16, y + 0.16)
        for index in range(int((top_edge - bottom - 2.12) / 0.5) + 1):
            y = bottom + 1.06 + index * 0.5
            for x in (left + 0.31, right - 0.47):
                self.box("Cont", x, y, x + 0.16, y + 0.16)

    def amplifier(self):
        print(f"{self.name}: amplifier")

        # place the lower row, sink pair, cascode pair and input pair in their own well
        msko = kit.Mos(self.top, "nmosHV", 8, 4, 1, 1.8, NMOS_Y)
        mskd = kit.Mos(self.top, "nmosHV", 8, 4, 1, 7.3, NMOS_Y)
        mnco = kit.Mos(self.top, "nmosHV", 10, 2, 1, 13.0, NMOS_Y)
        mncd = kit.Mos(self.top, "nmosHV", 10, 2, 1, 16.5, NMOS_Y)
        minr = kit.Mos(self.top, "pmosHV", 10, 4, 1, 23.6, NMOS_Y)
        minf = kit.Mos(self.top, "pmosHV", 10, 4, 1, 29.1, NMOS_Y)

        self.terminals(msko, msko.top, ("VSS", "B2"), ("ON", "B1"))
        self.terminals(mskd, mskd.top, ("VSS", "B2"), ("OND", "B2"))
        self.terminals(mnco, mnco.top, ("ON", "B1"), ("G", "M2"))
        self.terminals(mncd, mncd.top, ("OND", "B2"), ("MIR", "M3"))
        self.terminals(minr, minr.top, ("TAIL", "M1"), ("OND", "B2"))
        self.terminals(minf, minf.top, ("TAIL", "M1"), ("ON", "B1"))

        for device in (msko, mskd):
            self.gate(device, -1, "VBN", "L1")
        for device in (mnco, mncd):
            self.gate(device, -1, "VCN", "L2")
        self.gate(minr, -1, "VGN", "L3")
        self.gate(minf, -1, "MD", "L1")

        # tie the input pair's well to TAIL on both sides of the pair
        tie = kit.device(self.layout, "ntap1", w="1u", l="10u")
        ties = [minr.x - 1.8, minf.right + 0.8]
        for left in ties:
            kit.place(self.top, tie, left, NMOS_Y)
            x = left + 0.5
            self.box("Metal1", x - 0.2, NMOS_Y + 9.5, x + 0.2, TRACKS["M1"])
            self.pad("Metal1", "Metal2", x, TRACKS["M1"])
            self.join("TAIL", "M1", x)
        self.box("NWell", ties[0] - 0.62, NMOS_Y - 1.2, ties[1] + 1.62, NMOS_Y + 10.62)

        # place the upper row, mirror pair, cascode pair and tail
        mpto = kit.Mos(self.top, "pmosHV", 20, 2, 2, 3.3, PMOS_Y)
        mptd = kit.Mos(self.top, "pmosHV", 20, 2, 2, 9.16, PMOS_Y)
        mpco = kit.Mos(self.top, "pmosHV", 20, 2, 2, 15.22, PMOS_Y)
        mpcd = kit.Mos(self.top, "pmosHV", 20, 2, 2, 21.08, PMOS_Y)
        mtail = kit.Mos(self.top, "pmosHV", 16, 4, 2, 27.14, PMOS_Y)

        self.terminals(mpto, PMOS_Y, ("VDD", "T3"), ("OP", "T2"))
        self.terminals(mptd, PMOS_Y, ("VDD", "T3"), ("OPD", "T1"))
        self.terminals(mpco, PMOS_Y, ("OP", "T2"), ("G", "M2"))
        self.terminals(mpcd, PMOS_Y, ("OPD", "T1"), ("MIR", "M3"))
        self.terminals(mtail, PMOS_Y, ("VDD", "T3"), ("TAIL", "M1"))

        for device in (mpto, mptd):
            self.gate(device, 1, "MIR", "U1")
        for device in (mpco, mpcd):
            self.gate(device, 1, "VCP", "U2")
        self.gate(mtail, 1, "VBP", "U3")

        # lift MIR from the channel to the mirror gates
        x = MIR_RISER_X
        self.box("Metal3", x - HALF, TRACKS["M3"] - HALF, x + HALF, TRACKS["U1"] + HALF)
        for track in ("M3", "U1"):
            self.pad("Metal2", "Metal3", x, TRACKS[track])
            self.join("MIR", track, x)

        # lay the VDD rail over the upper row and the VSS rail under the lower row, each fed to its track
        print(f"{self.name}: rails and wells")
        (left, right), y = VDD_RAIL_X, VDD_RAIL_Y
        kit.place(self.top, kit.device(self.layout, "ntap1", w=f"{right - left:g}u", l="1u"), left, y)
        self.box("Metal1", VDD_STUB_X - 0.2, TRACKS["T3"], VDD_STUB_X + 0.2, y + 0.5)
        self.pad("Metal1", "Metal2", VDD_STUB_X, TRACKS["T3"])
        self.join("VDD", "T3", VDD_STUB_X)
        self.box("NWell", *VDD_WELL)

        rail = kit.device(self.layout, "ptap1", w=f"{RING_LEFT - VSS_RAIL_X:g}u", l="0.78u")
        kit.place(self.top, rail, VSS_RAIL_X, VSS_RAIL_Y)

        # The rail's own Metal1 stops 0.17 um short of the ring (M1.b), so it is bridged to the ring.
        self.box("Metal1", RING_LEFT - 1.0, VSS_RAIL_Y + 0.09, RING_LEFT + 0.1, VSS_RAIL_Y + 0.69)
        self.box("Metal1", VSS_STUB_X - 0.2, VSS_RAIL_Y + 0.5, VSS_STUB_X + 0.2, TRACKS["B2"])
        self.pad("Metal1", "Metal2", VSS_STUB_X, TRACKS["B2"])
        self.join("VSS", "B2", VSS_STUB_X)

        # run the bias tracks to the left edge
        for net, track in (("VBN", "L1"), ("VCN", "L2"), ("VGN", "L3"), ("VCP", "U2"), ("VBP", "U3")):
            self.join(net, track, HALF)

        # drop VBN and VBP to Metal4 for the catch block
        for net, track, x in (("VBN", "L1", VBN_DROP_X), ("VBP", "U3", VBP_DROP_X)):
            self.join(net, track, x)
            self.pad("Metal2", "Metal4", x, TRACKS[track])

    def series_ring(self, series_width, series_fingers, protection_width):
        print(f"{self.name}: series and protection devices")
        inner_left = RING_LEFT + RING_WIDTH
        x = inner_left + RING_INSET_LEFT

        # place the series device with MD on its even strips below and SD on its odd strips above
        mns = kit.Mos(self.top, "nmosHV", series_width, 1, series_fingers, x, SERIES_Y)
        mns_gate = self.end_contact(mns)
        for centre in mns.strips[0::2]:
            self.box("Metal1", centre - 0.08, MD_BUS[0], centre + 0.08, mns.y)
        for centre in mns.strips[1::2]:
            self.box("Metal1", centre - 0.08, mns.top, centre + 0.08, mns.top + 1.5)
        self.box("Metal1", inner_left + 0.3, MD_BUS[0], mns.strips[-1 - series_fingers % 2] + 0.25, MD_BUS[1])

        # place the protection device above, SD on its left strip and the pin on its right
        mnp = kit.Mos(self.top, "nmosHV", protection_width, 4, 1, x, mns.top + 2.0)
        mnp_gate = self.end_contact(mnp)
        source, drain = mnp.strips
        self.box("Metal1", source - 0.08, mns.top + 1.0, source + 0.08, mnp.y)
        self.box("Metal1", source - 0.25, mns.top + 1.0, mns.strips[-1 - (series_fingers + 1) % 2] + 0.25,
                 mns.top + 1.5)
        self.box("Metal1", drain - 0.08, mnp.top, drain + 0.08, mnp.top + 1.5)
        self.box("Metal1", drain - 0.25, mnp.top + 1.0, drain + 0.25, mnp.top + 1.5)

        # ring both, sharing its bottom side with the VSS rail
        right = max(mns.right, mnp.right) + RING_INSET_RIGHT + RING_WIDTH
        self.ring_right, self.ring_top = right, mnp.top + 1.9 + RING_WIDTH
        self.ring(RING_LEFT, VSS_RAIL_Y, right, self.ring_top)

        # take MD out over the ring to the input gate and down to its pin
        md_x = inner_left + 0.6
        self.pad("Metal1", "Metal2", md_x, TRACKS["L1"])
        self.join("MD", "L1", md_x)
        self.join("MD", "L1", MD_PIN_X)
        self.box("Metal2", MD_PIN_X - HALF, 0.0, MD_PIN_X + HALF, TRACKS["L1"])
        kit.port(self.top, "Metal2", "MD", MD_PIN_X, 0.3, 0.3)

        # bring G from the channel down to the series gate
        x, y = mns_gate
        self.box("Metal2", G_X - HALF, y - HALF, x + HALF, y + HALF)
        self.box("Metal2", G_X - HALF, y - HALF, G_X + HALF, TRACKS["M2"] + HALF)
        self.join("G", "M2", G_X)
        self.gate_y = y

        # take SD out along the bus to the catch block
        self.sd_x = mns.strips[-1 - (series_fingers + 1) % 2]

        # take PG up to its line over the top rail
        x, y = mnp_gate
        self.box("Metal2", x - HALF, y - HALF, x + HALF, PG_LINE + HALF)
        self.pad("Metal2", "Metal3", x, PG_LINE)
        self.pg_x = x

        # take ISNK up to the top edge, with a branch on its own line
        y = mnp.top + 1.25
        self.pad("Metal1", "Metal2", drain, y)
        self.box("Metal2", drain - HALF, y - HALF, drain + HALF, TOP)
        self.pad("Metal2", "Metal3", drain, ISNK_LINE)
        kit.port(self.top, "Metal2", "ISNK", drain, TOP - 0.3, 0.3)
        self.isnk_x = drain

    def lift(self, net, x, devices, tracks, reach=()):
        """Strap each (device, side) on the side away from the channel, and join the straps and tracks with a
        Metal3 riser at x."""
        levels = []
        for device, side in devices:
            edge = device.top if side > 0 else device.y
            y = kit.strap(self.top, device.gate_left, device.gate_right, edge, side)
            self.channel.pad("Metal1", "Metal2", x, y)
            levels.append(y)
        self.channel.riser(net, x, tracks, extra=levels, reach=reach)

    def diode(self, device):
        """Strap the gate below the device and tie the strap to the right strip."""
        y = kit.strap(self.top, device.gate_left, device.gate_right, device.y, -1)
        x = device.strips[-1]
        self.box("Metal1", device.gate_right - 0.1, y - 0.13, x + 0.08, y + 0.13)
        self.box("Metal1", x - 0.08, y - 0.13, x + 0.08, device.y)

    def tie(self, x, y, net, track):
        """Place an n-well tie (1 um by 2 um) and run its Metal1 to a track."""
        kit.place(self.top, kit.device(self.layout, "ntap1", w="1u", l="2u"), x, y)
        level = CATCH_TRACKS[track]
        self.box("Metal1", x + 0.3, min(y + 1.0, level), x + 0.7, max(y + 1.0, level))
        self.channel.pad("Metal1", "Metal2", x + 0.5, level)
        self.channel.join(net, track, x + 0.5)

    def catch(self, follower_width, limit_width):
        print(f"{self.name}: catch block")
        left = self.catch_x = self.ring_right + CATCH_GAP
        channel = self.channel = Channel(self.top, CATCH_TRACKS)

        # place the lower row, each replica beside the device that it copies (MVB by MCF, MRP by MDP)
        low = {}
        for name, kind, width, length, x in [
                ("MCF", "nmosHV", follower_width, 1, 5.4), ("MVB", "nmosHV", 2, 1, 8.4),
                ("MVA", "nmosHV", 4, 4, 10.36), ("MRP", "pmosHV", 1, 0.8, 16.46), ("MDP", "pmosHV", 2, 1, 19.14),
                ("MDS", "nmosHV", 1, 4, 23.86), ("MDOFF", "nmosHV", 0.5, 0.5, 29.34), ("MI1N", "nmosHV", 2, 0.5, 31.32),
                ("MI2N", "nmosHV", 1, 0.5, 33.3), ("MSWN", "nmosHV", 1, 0.5, 35.28), ("MSW", "pmosHV", 4, 0.5, 37.88),
                ("MYN", "nmosHV", 1, 4, 42.1), ("MNSET", "nmosHV", 1, 0.5, 47.58), ("MNE", "nmosHV", 1, 0.5, 49.56),
                ("MNK1", "nmosHV", 1, 0.5, 51.54), ("MNK2", "nmosHV", 1, 4, 53.52)]:
            low[name] = channel.mos(kind, width, length, 1, left + x, CATCH_LOW_Y)

        for name, even, odd in [
                ("MCF", ("SD", "C7"), ("Y", "C5")), ("MVB", ("LC", "C2"), ("VS", "C4")),
                ("MVA", ("VSS", "C1"), ("LC", "C2")), ("MRP", ("VP", "C6"), ("LC", "C2")),
                ("MDP", ("VP", "C6"), ("DET", "C2")), ("MDS", ("VSS", "C1"), ("DET", "C2")),
                ("MDOFF", ("VSS", "C1"), ("DET", "C2")), ("MI1N", ("VSS", "C1"), ("DETB", "C6")),
                ("MI2N", ("VSS", "C1"), ("DETX", "C2")), ("MSWN", ("VSS", "C1"), ("CGF", "C3")),
                ("MSW", ("VS", "C4"), ("CGF", "C3")), ("MYN", ("VSS", "C1"), ("YD", "C3")),
                ("MNSET", ("VSS", "C1"), ("PG", "C4")), ("MNE", ("PG", "C4"), ("VSS", "C1")),
                ("MNK1", ("PG", "C4"), ("NK", "C3")), ("MNK2", ("NK", "C3"), ("VSS", "C1"))]:
            channel.terminals(low[name], 1, even, odd)

        # tie the wells of the lower row to VP and VS
        self.tie(left + VP_TIE_X, CATCH_LOW_Y, "VP", "C6")
        self.tie(left + VS_TIE_X, CATCH_LOW_Y, "VS", "C4")
        for well, height in ((VP_WELL, 2.0), (VS_WELL, 4.0)):
            self.box("NWell", left + well[0], CATCH_LOW_Y - 0.62, left + well[1], CATCH_LOW_Y + height + 0.62)

        # The limit has a tie of its own beside its foot, because in gd_down the top rail is more than 20 um
        # away from it (LU.a).
        limit = channel.mos("pmosHV", limit_width, 1, 1, left + 0.62, LIMIT_TOP - limit_width)
        channel.terminals(limit, -1, ("VDD", "P2"), ("Y", "C5"))
        channel.gate(limit, 1, "VBP", "V1")
        self.tie(left + LIMIT_TIE_X, limit.y, "VDD", "P2")
        self.box("NWell", left + LIMIT_WELL[0], min(limit.y, PMOS_Y) - 0.62, left + LIMIT_WELL[1], PMOS_Y)

        # place the upper row
        high = {}
        for name, width, length, fingers, x in [
                ("MVP", 16, 4, 2, 5.4), ("MVQ", 8, 4, 1, 14.76), ("MI1P", 0.5, 2, 1, 29.82),
                ("MI2P", 2, 0.5, 1, 33.3), ("MYP", 2, 0.5, 1, 43.0), ("MPE", 4, 0.5, 1, 49.56),
                ("MPR", 4, 0.5, 1, 51.54)]:
            high[name] = channel.mos("pmosHV", width, length, fingers, left + x, PMOS_Y)

        for name, even, odd in [
                ("MVP", ("VDD", "P2"), ("VS", "C4")), ("MVQ", ("VDD", "P2"), ("VP", "C6")),
                ("MI1P", ("VDD", "P2"), ("DETB", "C6")), ("MI2P", ("VDD", "P2"), ("DETX", "C2")),
                ("MYP", ("VDD", "P2"), ("YD", "C3")), ("MPE", ("VDD", "P2"), ("PU", "P1")),
                ("MPR", ("PU", "P1"), ("PG", "C4"))]:
            channel.terminals(high[name], -1, even, odd)
        for name in ("MVP", "MVQ"):
            channel.gate(high[name], 1, "VBP", "V1")
        self.vs_x = high["MVP"].strips[1]

        # tie the diodes locally
        for name in ("MVB", "MVA", "MRP"):
            self.diode(low[name])

        # run the gates under the lower row on their tracks
        for name, net, track in [("MDS", "VBN", "G1"), ("MYN", "VBN", "G1"), ("MNK2", "VBN", "G1"),
                                 ("MDOFF", "ENB", "G2"), ("MNE", "ENB", "G2")]:
            channel.gate(low[name], -1, net, track)

        # lift the other gates to the channel, a riser for each gate net over a column of devices
        for net, name, track in [("CGF", "MCF", "C3"), ("DETB", "MSWN", "C6"), ("DETB", "MSW", "C6"),
                                 ("YD", "MNSET", "C3")]:
            self.lift(net, low[name].centre, [(low[name], -1)], [track])
        for net, lower, upper, track in [("DET", "MI1N", "MI1P", "C2"), ("DETB", "MI2N", "MI2P", "C6"),
                                         ("DETX", "MNK1", "MPR", "C2")]:
            self.lift(net, low[lower].centre, [(low[lower], -1), (high[upper], 1)], [track])
        self.lift("Y", high["MYP"].centre, [(high["MYP"], 1)], ["C5"])

        # bring ENB in from the bottom edge on the riser over MNE and MPE
        self.enb_x = low["MNE"].centre
        self.lift("ENB", self.enb_x, [(high["MPE"], 1)], ["G2"], reach=[HALF])

        # drop PG from its line beyond the hold devices
        x = left + PG_DROP_X
        self.lift("PG", x, [], ["C4"], reach=[PG_LINE])
        self.box("Metal3", self.pg_x - HALF, PG_LINE - HALF, x + HALF, PG_LINE + HALF)

        # drop ISNK from its line to the detector gate
        x = low["MDP"].centre
        self.lift("ISNK", x, [(low["MDP"], -1)], [], reach=[ISNK_LINE])
        self.box("Metal3", x - HALF, ISNK_LINE - HALF, self.isnk_x + HALF, ISNK_LINE + HALF)

        # bring SD in from the ring on its track
        channel.pad("Metal1", "Metal2", self.sd_x, CATCH_TRACKS["C7"])
        channel.join("SD", "C7", self.sd_x)

        # land VBN and VBP from the amplifier
        y = TRACKS["L1"]
        self.box("Metal4", VBN_DROP_X - HALF, y - HALF, left + VBN_LANDING + HALF, y + HALF)
        channel.pad("Metal2", "Metal4", left + VBN_LANDING, y)
        channel.join("VBN", "G1", left + VBN_LANDING)
        y = TRACKS["U3"]
        self.box("Metal4", VBP_DROP_X - HALF, y - HALF, limit.centre + HALF, y + HALF)
        channel.pad("Metal2", "Metal4", limit.centre, y)

        # lay the rails, VSS under the block and VDD over it, each fed to its track
        print(f"{self.name}: catch rails and wells")
        right = left + CATCH_WIDTH
        rail = kit.device(self.layout, "ptap1", w=f"{right - 0.3 - self.ring_right:.2f}u", l="0.78u")
        kit.place(self.top, rail, self.ring_right, VSS_RAIL_Y)
        self.box("Metal1", self.ring_right - 0.3, VSS_RAIL_Y + 0.09, self.ring_right + 0.5, VSS_RAIL_Y + 0.69)
        for x in VSS_DROPS:
            self.box("Metal1", left + x - 0.2, VSS_RAIL_Y + 0.5, left + x + 0.2, CATCH_TRACKS["C1"])
            channel.pad("Metal1", "Metal2", left + x, CATCH_TRACKS["C1"])
            channel.join("VSS", "C1", left + x)

        well_right = left + UPPER_WELL_RIGHT
        width = well_right - left - 1.24
        kit.place(self.top, kit.device(self.layout, "ntap1", w=f"{width:.2f}u", l="1u"), left + 0.62, VDD_RAIL_Y)
        self.box("NWell", left, PMOS_Y - 0.62, well_right, TOP)
        for x in VDD_DROPS:
            self.box("Metal1", left + x - 0.2, CATCH_TRACKS["P2"], left + x + 0.2, VDD_RAIL_Y + 0.5)
            channel.pad("Metal1", "Metal2", left + x, CATCH_TRACKS["P2"])
            channel.join("VDD", "P2", left + x)

        # join the VDD rail to the amplifier's across the ring
        self.box("Metal1", VDD_RAIL_X[1] - 0.3, VDD_RAIL_Y + 0.1, left + 1.0, VDD_RAIL_Y + 0.9)
        self.right = right

    def capacitors(self):
        print(f"{self.name}: capacitors")
        left = self.catch_x

        # place CC over the catch block, its bottom plate on the rail under it
        cc_x, cc_y = left + CC_X, VSS_RAIL_Y + 0.6
        kit.place(self.top, kit.device(self.layout, "cmim", w="31.6u", l="31.6u"), cc_x, cc_y)
        kit.via_stack(self.top, "Metal1", "Metal5", left + 1.0, VSS_RAIL_Y + 0.09, left + 3.0, VSS_RAIL_Y + 0.69)

        # Join the top plate to G through a TopMetal1 strap from a stack on the G line.
        y = self.gate_y
        kit.via_stack(self.top, "Metal2", "TopMetal1", G_X - 0.82, y - 0.82, G_X + 0.82, y + 0.82)
        self.box("TopMetal1", G_X - 0.82, y - 0.82, cc_x + 1.0, y + 0.82)

        # lift G to its pin on the top edge
        self.box("Metal3", G_X - HALF, y, G_X + HALF, TOP)
        kit.port(self.top, "Metal3", self.output, G_X, TOP - 0.3, 0.3)

        # place CVS over the amplifier and CVP beside CC, their bottom plates on the rail
        kit.place(self.top, kit.device(self.layout, "cmim", w="30u", l="30u"), CVS_X, CVS_Y)
        kit.via_stack(self.top, "Metal1", "Metal5", 2.0, VSS_RAIL_Y + 0.09, 4.0, VSS_RAIL_Y + 0.69)
        cvp_x = left + CVP_X
        kit.place(self.top, kit.device(self.layout, "cmim", w="15u", l="15u"), cvp_x, VSS_RAIL_Y + 0.6)
        kit.via_stack(self.top, "Metal1", "Metal5", cvp_x + 2.0, VSS_RAIL_Y + 0.09, cvp_x + 4.0,
                      VSS_RAIL_Y + 0.69)

        # take each top plate out on a TopMetal1 tab to a stack down to Metal4
        vp_tab = (left + CVP_TAB_X, CATCH_TRACKS["C6"])
        for plate_right, (x, y) in [(CVS_X + 30.0, CVS_TAB), (cvp_x + 15.0, vp_tab)]:
            kit.via_stack(self.top, "Metal4", "Metal5", x - HALF, y - HALF, x + HALF, y + HALF)
            self.box("Metal5", x - 0.85, y - 0.8, x + 0.85, y + 0.8)
            kit.via_stack(self.top, "Metal5", "TopMetal1", x - 0.63, y - 0.63, x + 0.63, y + 0.63)
            self.box("TopMetal1", plate_right - 1.0, y - 1.0, x + 1.0, y + 1.0)

        # place CSD above CVP and join the bottom plates
        kit.place(self.top, kit.device(self.layout, "cmim", w="18u", l="18u"), cvp_x, CSD_Y)
        self.box("Metal5", cvp_x - 0.6, VSS_RAIL_Y + 15.7, cvp_x + 15.6, CSD_Y - 0.3)

        # take CSD's top plate down to SD's track
        x, y = left + CSD_TAB[0], CSD_TAB[1]
        kit.via_stack(self.top, "Metal4", "Metal5", x - HALF, y - HALF, x + HALF, y + HALF)
        self.box("Metal5", x - 0.85, y - 0.8, x + 0.85, y + 0.8)
        kit.via_stack(self.top, "Metal5", "TopMetal1", x - 0.63, y - 0.63, x + 0.63, y + 0.63)
        self.box("TopMetal1", cvp_x + 18.0 - 1.0, y - 1.0, x + 1.0, y + 1.0)
        level = CATCH_TRACKS["C7"]
        drop = left + CSD_DROP_X
        self.box("Metal4", x - HALF, level - HALF, x + HALF, y + HALF)
        self.box("Metal4", drop - HALF, level - HALF, x + HALF, level + HALF)
        self.channel.pad("Metal2", "Metal4", drop, level)

        # run VS to MVP's drain and VP to the VP tie on Metal4
        x, y = CVS_TAB
        self.box("Metal4", x - HALF, y - HALF, self.vs_x + HALF, y + HALF)
        self.channel.pad("Metal2", "Metal4", self.vs_x, y)
        x, y = vp_tab
        tie = left + VP_TIE_X + 0.5
        self.box("Metal4", tie - HALF, y - HALF, x + HALF, y + HALF)
        self.channel.pad("Metal2", "Metal4", tie, y)

    def finish(self):
        # cover the transistors and ties with thick oxide
        self.box("ThickGateOx", 0.0, 0.0, self.right, TOP)

        # draw the tracks
        for (net, track), xs in self.segments.items():
            level = TRACKS[track]
            self.box("Metal2", min(xs) - HALF, level - HALF, max(xs) + HALF, level + HALF)
        self.channel.draw()

        # label the ports that remain
        for net, track in (("VBN", "L1"), ("VCN", "L2"), ("VGN", "L3"), ("VCP", "U2"), ("VBP", "U3")):
            kit.port(self.top, "Metal2", net, 0.3, TRACKS[track], 0.3)
        self.box("Metal1", 0.0, VSS_RAIL_Y + 0.14, VSS_RAIL_X + 0.5, VSS_RAIL_Y + 0.64)
        kit.port(self.top, "Metal1", "VSS", 0.3, VSS_RAIL_Y + 0.39, 0.3)
        self.box("Metal1", 0.0, VDD_RAIL_Y + 0.2, VDD_RAIL_X[0] + 0.5, VDD_RAIL_Y + 0.8)
        kit.port(self.top, "Metal1", "VDD", 0.3, VDD_RAIL_Y + 0.5, 0.3)
        kit.port(self.top, "Metal3", "ENB", self.enb_x, 0.2, 0.3)
        return self.layout


def draw(name, output, series_width, series_fingers, protection_width, follower_width, limit_width):
    """Draw one sink loop cell and return its layout."""
    loop = SinkLoop(name, output)
    loop.amplifier()
    loop.series_ring(series_width, series_fingers, protection_width)
    loop.catch(follower_width, limit_width)
    loop.capacitors()
    return loop.finish()
