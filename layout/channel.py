# Device rows joined on a Metal2 channel
import kit
from kit import box

# Width of tracks, risers and via pads. A square pad of this size just meets the 0.144 um2 least area of
# Metal2 to Metal5.
WIRE = 0.38
HALF = WIRE / 2

# Least gap between two nets' segments on one track, and between two risers
SEGMENT_GAP = 0.5
RISER_GAP = 0.5


class Channel:
    def __init__(self, top, tracks):
        self.top = top
        self.tracks = tracks
        self.segments = {}
        self.risers = []

    def mos(self, kind, width, length, fingers, x, y):
        return kit.Mos(self.top, kind, width, length, fingers, x, y)

    def pad(self, lower, upper, x, y):
        kit.via_stack(self.top, lower, upper, x - HALF, y - HALF, x + HALF, y + HALF)

    def join(self, net, track, x):
        self.segments.setdefault((net, track), []).append(x)

    def strap(self, left, right, edge, side):
        return kit.strap(self.top, left, right, edge, side)

    def gate(self, device, side, net, track):
        """Strap a device's fingers and drop a Metal1 stub from the strap to a track."""
        edge = device.top if side > 0 else device.y
        y = self.strap(device.gate_left, device.gate_right, edge, side)
        level = self.tracks[track]
        box(self.top, "Metal1", device.centre - 0.13, min(y, level), device.centre + 0.13, max(y, level))
        self.pad("Metal1", "Metal2", device.centre, level)
        self.join(net, track, device.centre)
        return y

    def terminals(self, device, side, even, odd):
        """Run every strip from the Activ edge on one side to its track, even strips to one net, odd to the other."""
        edge = device.top if side > 0 else device.y
        for index, x in enumerate(device.strips):
            net, track = even if index % 2 == 0 else odd
            level = self.tracks[track]
            box(self.top, "Metal1", x - 0.08, min(edge, level), x + 0.08, max(edge, level))
            self.pad("Metal1", "Metal2", x, level)
            self.join(net, track, x)

    def riser(self, net, x, tracks, extra=(), reach=()):
        """Metal3 line at x joining a net's tracks and any other Metal2 points on it, and running on to the
        levels in reach without a via there."""
        levels = [self.tracks[track] for track in tracks] + list(extra)
        bottom = min(levels + list(reach)) - HALF
        top_edge = max(levels + list(reach)) + HALF
        box(self.top, "Metal3", x - HALF, bottom, x + HALF, top_edge)
        for level in levels:
            self.pad("Metal2", "Metal3", x, level)
        for track in tracks:
            self.join(net, track, x)
        self.risers.append((net, x, bottom, top_edge))

    def check(self):
        """Stop on two nets that would touch on one track, or two risers that would touch."""
        spans = {}
        for (net, track), xs in self.segments.items():
            spans.setdefault(track, []).append((min(xs) - HALF, max(xs) + HALF, net))
        for track, runs in spans.items():
            runs.sort()
            for (_, right, net), (left, _, other) in zip(runs, runs[1:]):
                if left - right < SEGMENT_GAP:
                    raise SystemExit(f"track {track}: {net} and {other} meet near x = {left:.2f}")
        for index, (net, x, bottom, top_edge) in enumerate(self.risers):
            for other, x2, bottom2, top2 in self.risers[index + 1:]:
                apart = abs(x - x2) - WIRE
                if apart < RISER_GAP and bottom < top2 and bottom2 < top_edge:
                    raise SystemExit(f"risers {net} and {other} meet near x = {x:.2f}")

    def draw(self):
        self.check()
        for (net, track), xs in self.segments.items():
            level = self.tracks[track]
            box(self.top, "Metal2", min(xs) - HALF, level - HALF, max(xs) + HALF, level + HALF)
