# Sunk equalization loop
import kit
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

        # take VPROT and ISNK up to the top edge
        x, y = mnp_gate
        self.box("Metal2", x - HALF, y - HALF, x + HALF, TOP)
        kit.port(self.top, "Metal2", "VPROT", x, TOP - 0.3, 0.3)
        y = mnp.top + 1.25
        self.pad("Metal1", "Metal2", drain, y)
        self.box("Metal2", drain - HALF, y - HALF, drain + HALF, TOP)
        kit.port(self.top, "Metal2", "ISNK", drain, TOP - 0.3, 0.3)


    def capacitor(self, width):
        print(f"{self.name}: compensation capacitor")

        # Stack the ring's right side up to Metal5, so the bottom plate sits on VSS beside the ring.
        right = self.ring_right
        cc_x, cc_y = right - RING_WIDTH + 0.6, VSS_RAIL_Y + 0.6
        kit.place(self.top, kit.device(self.layout, "cmim", w=f"{width}u", l="31.6u"), cc_x, cc_y)
        kit.via_stack(self.top, "Metal1", "Metal5", right - RING_WIDTH, VSS_RAIL_Y, right, self.ring_top)

        # Join the top plate to G through a TopMetal1 strap from a stack on the G line.
        y = self.gate_y
        kit.via_stack(self.top, "Metal2", "TopMetal1", G_X - 0.82, y - 0.82, G_X + 0.82, y + 0.82)
        self.box("TopMetal1", G_X - 0.82, y - 0.82, cc_x + 1.0, y + 0.82)

        # lift G to its pin on the top edge
        self.box("Metal3", G_X - HALF, y, G_X + HALF, TOP)
        kit.port(self.top, "Metal3", self.output, G_X, TOP - 0.3, 0.3)

    def finish(self):
        # cover the transistors and ties with thick oxide
        self.box("ThickGateOx", 0.0, 0.0, self.ring_right + 0.3, TOP)

        # draw the tracks
        for (net, track), xs in self.segments.items():
            level = TRACKS[track]
            self.box("Metal2", min(xs) - HALF, level - HALF, max(xs) + HALF, level + HALF)

        # label the ports that remain
        for net, track in (("VBN", "L1"), ("VCN", "L2"), ("VGN", "L3"), ("VCP", "U2"), ("VBP", "U3")):
            kit.port(self.top, "Metal2", net, 0.3, TRACKS[track], 0.3)
        self.box("Metal1", 0.0, VSS_RAIL_Y + 0.14, VSS_RAIL_X + 0.5, VSS_RAIL_Y + 0.64)
        kit.port(self.top, "Metal1", "VSS", 0.3, VSS_RAIL_Y + 0.39, 0.3)
        self.box("Metal1", 0.0, VDD_RAIL_Y + 0.2, VDD_RAIL_X[0] + 0.5, VDD_RAIL_Y + 0.8)
        kit.port(self.top, "Metal1", "VDD", 0.3, VDD_RAIL_Y + 0.5, 0.3)
        return self.layout


def draw(name, output, series_width, series_fingers, protection_width, capacitor_width=31.6):
    """Draw one sink loop cell and return its layout."""
    loop = SinkLoop(name, output)
    loop.amplifier()
    loop.series_ring(series_width, series_fingers, protection_width)
    loop.capacitor(capacitor_width)
    return loop.finish()
