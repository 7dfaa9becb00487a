#!/usr/bin/env python3
"""Layout rule figures"""

import argparse
import math
import os
import pathlib
import sys

# Keep BLAS on one thread, because the machine is shared and the solver's vectors are too short to gain.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import klayout.db as db  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import wrdata  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD:block": (7, 21), "pSD": (14, 0), "NWell": (31, 0),
    "PWell:block": (46, 21), "IND": (27, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

# Wide-line space rules of the SG13G2 Layout Rules, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and
# 5.25 (TM2.bR): name, layer, least space, width above which a line is wide, parallel run above which it counts (um)
WIDE_SPACE_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    WIDE_SPACE_RULES += [(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0),
                         (f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0)]
WIDE_SPACE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# LU.b of the SG13G2 Layout Rules, section 7.2.2
LATCHUP_LIMIT_UM = 20.0

# Target sheet resistance (ohm per square) of the SG13G2 Process Specification, section 2.13
METALS = [("Metal1", 0.110), ("Metal2", 0.088), ("Metal3", 0.088), ("Metal4", 0.088), ("Metal5", 0.088),
          ("TopMetal1", 0.018), ("TopMetal2", 0.011)]

# Cut width (um) of the SG13G2 Layout Rules, sections 5.19 to 5.24 (V1.a, Vn.a, TV1.a, TV2.a), and target
# resistance per cut (ohm) of the SG13G2 Process Specification, section 2.14
VIA_CUTS = {"Via1": (0.19, 9.0), "Via2": (0.19, 9.0), "Via3": (0.19, 9.0), "Via4": (0.19, 9.0),
            "TopVia1": (0.42, 2.2), "TopVia2": (0.90, 1.1)}
VIAS = list(VIA_CUTS)
LABEL_DATATYPES = (25, 2, 0)
PIN_DATATYPE = 2

CG_ITERATIONS = 200000
CG_TOLERANCE = 1e-10


class Drawing:
    def __init__(self, path, name=None):
        path = pathlib.Path(path)
        if not path.is_file():
            raise MeasurementError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "unknown format"
            raise MeasurementError(f"cannot read {path}: {reason}") from None

        # pick the cell
        if name:
            self.cell = self.layout.cell(name)
            if self.cell is None:
                raise MeasurementError(f"{path} has no cell {name}")
        else:
            tops = self.layout.top_cells()
            if len(tops) != 1:
                names = " ".join(cell.name for cell in tops) or "none"
                raise MeasurementError(f"{path} has {len(tops)} top cells ({names}), so name one with --cell")
            self.cell = tops[0]
        self.cell.flatten(True)
        self.dbu = self.layout.dbu
        wrdata.note(f"read {path}, cell {self.cell.name}")

    def index(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.find_layer(number, default if datatype is None else datatype)

    def region(self, name):
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.dbu

    def dbu_of(self, value):
        return round(value / self.dbu)

    def where(self, point):
        return f"({self.um(point.x):.3f}, {self.um(point.y):.3f})"


def boxes_of(cell, region, what):
    """Rectangles of a Manhattan region, in um, as rows of left, bottom, right, top."""
    rows = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise MeasurementError(f"{what} at {cell.where(polygon.bbox().center())} is not Manhattan")
        box = polygon.bbox()
        rows.append([cell.um(box.left), cell.um(box.bottom), cell.um(box.right), cell.um(box.top)])
    return np.array(rows, dtype=float).reshape(-1, 4)


def distance_to_boxes(points, boxes):
    nearest = np.empty(len(points))
    step = max(1, 2000000 // max(1, len(boxes)))
    for start in range(0, len(points), step):
        x = points[start:start + step, 0:1]
        y = points[start:start + step, 1:2]
        dx = np.maximum(np.maximum(boxes[:, 0] - x, x - boxes[:, 2]), 0)
        dy = np.maximum(np.maximum(boxes[:, 1] - y, y - boxes[:, 3]), 0)
        nearest[start:start + step] = np.hypot(dx, dy).min(axis=1)
    return nearest


def farthest_point(areas, targets, start_um=1.0, tolerance_um=0.001):
    """Largest distance from any point of the areas to the nearest target, by branch and bound.

    The distance to a set moves by at most the distance moved, so a cell whose centre lies d from the targets
    holds no point beyond d plus its half diagonal. Cells that cannot beat the best centre are dropped and the
    rest split, which leaves the answer low by under the tolerance.
    """
    # split the areas into start cells
    cells = []
    for left, bottom, right, top in areas:
        columns = max(1, math.ceil((right - left) / start_um))
        rows = max(1, math.ceil((top - bottom) / start_um))
        xs = np.linspace(left, right, columns + 1)
        ys = np.linspace(bottom, top, rows + 1)
        gx, gy = np.meshgrid(np.arange(columns), np.arange(rows))
        cells.append(np.column_stack([xs[gx.ravel()], ys[gy.ravel()], xs[gx.ravel() + 1], ys[gy.ravel() + 1]]))
    cells = np.vstack(cells)

    best = -1.0
    best_point = None
    for _ in range(64):
        if not len(cells):
            break
        centres = np.column_stack([(cells[:, 0] + cells[:, 2]) / 2, (cells[:, 1] + cells[:, 3]) / 2])
        distance = distance_to_boxes(centres, targets)
        index = int(np.argmax(distance))
        if distance[index] > best:
            best = float(distance[index])
            best_point = centres[index]

        # keep cells that may still hold a farther point
        radius = np.hypot(cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]) / 2
        kept = cells[distance + radius > best + tolerance_um]
        x_mid = (kept[:, 0] + kept[:, 2]) / 2
        y_mid = (kept[:, 1] + kept[:, 3]) / 2
        cells = np.vstack([
            np.column_stack([kept[:, 0], kept[:, 1], x_mid, y_mid]),
            np.column_stack([x_mid, kept[:, 1], kept[:, 2], y_mid]),
            np.column_stack([kept[:, 0], y_mid, x_mid, kept[:, 3]]),
            np.column_stack([x_mid, y_mid, kept[:, 2], kept[:, 3]]),
        ])
    else:
        raise MeasurementError("farthest point search did not close")
    return best, best_point


def latchup_worst(cell):
    activ = cell.region("Activ")
    if activ.is_empty():
        raise MeasurementError("no Activ (1/0), so LU.b has no N+ area")

    # find N+ and ties in the p-well
    outside = cell.region("NWell") + cell.region("PWell:block")
    n_plus = activ - cell.region("pSD") - cell.region("nSD:block") - outside
    ties = (activ & cell.region("pSD")) - outside
    if n_plus.is_empty():
        raise MeasurementError("no N+ Activ outside NWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise MeasurementError(f"N+ Activ at {cell.where(n_plus.bbox().center())} and no substrate tie "
                               "(Activ under pSD outside NWell)")

    # search the farthest N+ point
    areas = boxes_of(cell, n_plus, "N+ Activ")
    targets = boxes_of(cell, ties, "substrate tie")
    wrdata.note(f"LU.b: {len(areas)} N+ rectangles, {len(targets)} tie rectangles")
    worst, point = farthest_point(areas, targets)
    verdict = "over" if worst > LATCHUP_LIMIT_UM else "within"
    wrdata.note(f"LU.b: farthest N+ point ({point[0]:.3f}, {point[1]:.3f}) is {worst:.3f} um from a tie, "
                f"{verdict} {LATCHUP_LIMIT_UM:g} um")
    return worst


def wide_space_violations(cell):
    layers = sorted({layer for _, layer, _, _, _ in WIDE_SPACE_RULES}, key=lambda name: LAYERS[name])
    metals = {layer: cell.region(layer) for layer in layers}
    if all(region.is_empty() for region in metals.values()):
        raise MeasurementError("no metal on Metal1 to Metal5 or TopMetal2, so there is no space to check")

    total = 0
    for layer in layers:
        metal = metals[layer]
        if metal.is_empty():
            continue
        markers = db.Region()
        for name, rule_layer, space, width, run in WIDE_SPACE_RULES:
            if rule_layer != layer:
                continue
            half = cell.dbu_of(width / 2)
            wide = metal.sized(-half).sized(half)
            if name == "TM2.bR":
                wide -= cell.region("IND")
            if wide.is_empty():
                continue

            # Check without shielding, because the wide part lies on the metal itself and its own edges would
            # otherwise shield a second wide line from the first.
            pairs = metal.separation_check(wide, cell.dbu_of(space), False, db.Metrics.Projection, None,
                                           cell.dbu_of(run) + 1, None, False)
            places = pairs.polygons().merged()
            for place in places.each():
                wrdata.note(f"{name}: {layer} space under {space:g} um at {cell.where(place.bbox().center())}")
            markers += places
        total += markers.merged().count()
    wrdata.note(f"wide-line space: {total} violations")
    return total


class Extraction:
    """Nets of the cell, either with its NMOS devices or through metal and vias alone."""

    def __init__(self, cell, devices):
        layout = cell.layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.cell, []))
        self.layers = {}

        def layer(name):
            return layout.layer(*LAYERS[name])

        # connect metals and vias
        for name, _ in METALS:
            self.layers[name] = self.l2n.make_layer(layer(name), name)
            self.l2n.connect(self.layers[name])
        for name in VIAS:
            self.layers[name] = self.l2n.make_layer(layer(name), name)
            self.l2n.connect(self.layers[name])
        for via, (lower, _), (upper, _) in zip(VIAS, METALS, METALS[1:]):
            self.l2n.connect(self.layers[lower], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[upper])

        # attach labels
        for name, _ in METALS:
            for datatype in LABEL_DATATYPES:
                if cell.index(name, datatype) is not None:
                    texts = self.l2n.make_text_layer(cell.index(name, datatype), f"{name}.{datatype}")
                    self.l2n.connect(self.layers[name], texts)

        # extract NMOS devices
        if devices:
            activ = self.l2n.make_layer(layer("Activ"), "Activ")
            poly = self.l2n.make_layer(layer("GatPoly"), "GatPoly")
            contact = self.l2n.make_layer(layer("Cont"), "Cont")
            n_diffusion = activ - self.l2n.make_layer(layer("pSD"), "pSD") - self.l2n.make_layer(layer("NWell"),
                                                                                                 "NWell")
            gate = n_diffusion & poly
            diffusion = n_diffusion - poly
            self.l2n.register(gate, "gate")
            self.l2n.register(diffusion, "diffusion")
            self.l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"),
                                     {"SD": diffusion, "G": gate, "P": poly})
            for conductor in (diffusion, poly, contact):
                self.l2n.connect(conductor)
            self.l2n.connect(diffusion, contact)
            self.l2n.connect(poly, contact)
            self.l2n.connect(contact, self.layers["Metal1"])
            self.layers["Cont"] = contact

        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(cell.cell.name)
        if self.circuit is None:
            raise MeasurementError(f"extraction of {cell.cell.name} gave no circuit")

    def nets_named(self, name):
        return [net for net in self.circuit.each_net() if net.name == name]

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True)


def gated_devices(extraction, gate_name):
    """Every extracted device whose gate is on the named net, with its terminal ids by name."""
    for device in extraction.circuit.each_device():
        terminals = {definition.name: definition.id() for definition in device.device_class().terminal_definitions()}
        gate = device.net_for_terminal(terminals["G"])
        if gate is not None and gate.name == gate_name:
            yield device, terminals


def active_units(cell, extraction, supply, gate_name, metal_supply):
    """Source contacts of the bottom device of every unit, grouped by the unit's inner node."""
    units = {}
    for device, terminals in gated_devices(extraction, gate_name):
        nets = {side: device.net_for_terminal(terminals[side]) for side in ("S", "D")}
        on_supply = [side for side, net in nets.items() if net is not None and net.name == supply]
        if len(on_supply) != 1:
            continue
        source_side = on_supply[0]
        inner = nets["D" if source_side == "S" else "S"]

        # take the contacts on the supply side diffusion
        diffusion = db.Region()
        for reference in nets[source_side].each_terminal():
            if reference.device().id() == device.id() and reference.terminal_id() == terminals[source_side]:
                for region in extraction.l2n.shapes_of_terminal(reference, db.ICplxTrans()).values():
                    diffusion += region
        contacts = extraction.shapes(nets[source_side], "Cont").overlapping(diffusion)
        if contacts.is_empty():
            raise MeasurementError(f"device at ({device.trans.disp.x:.3f}, {device.trans.disp.y:.3f}) has no "
                                   f"contact on its {supply} side")
        if (contacts & metal_supply).is_empty():
            raise MeasurementError(f"source contacts at {cell.where(contacts.bbox().center())} reach {supply} "
                                   "through no metal")
        key = ("net", inner.cluster_id) if inner is not None else ("device", device.id())
        units.setdefault(key, []).append(contacts)
    return list(units.values())


def conjugate_gradient(first, second, conductance, injected, grounded):
    """Node voltages of a resistor network with grounded nodes held at 0 V."""
    count = len(injected)
    diagonal = np.bincount(first, conductance, count) + np.bincount(second, conductance, count)
    free = ~grounded
    inverse = np.where(free & (diagonal > 0), 1 / np.where(diagonal > 0, diagonal, 1), 0.0)

    def apply(vector):
        flow = conductance * (vector[first] - vector[second])
        result = np.bincount(first, flow, count) - np.bincount(second, flow, count)
        result[grounded] = 0
        return result

    # iterate Jacobi preconditioned CG
    voltage = np.zeros(count)
    residual = np.where(free, injected, 0.0)
    scale = np.linalg.norm(residual)
    search = inverse * residual
    product = residual @ search
    for iteration in range(CG_ITERATIONS):
        if np.linalg.norm(residual) <= CG_TOLERANCE * scale:
            return voltage, iteration
        image = apply(search)
        step = product / (search @ image)
        voltage += step * search
        residual -= step * image
        preconditioned = inverse * residual
        next_product = residual @ preconditioned
        search = preconditioned + (next_product / product) * search
        product = next_product
    raise MeasurementError(f"the VSS network did not solve in {CG_ITERATIONS} iterations")


def cell_overlaps(box, origin, step, columns, rows):
    """Raster cells that a box covers, with the covered fraction of each cell."""
    first_column = max(0, (box.left - origin.x) // step)
    last_column = min(columns - 1, (box.right - 1 - origin.x) // step)
    first_row = max(0, (box.bottom - origin.y) // step)
    last_row = min(rows - 1, (box.top - 1 - origin.y) // step)
    for row in range(first_row, last_row + 1):
        for column in range(first_column, last_column + 1):
            left = origin.x + column * step
            bottom = origin.y + row * step
            width = min(box.right, left + step) - max(box.left, left)
            height = min(box.top, bottom + step) - max(box.bottom, bottom)
            if width > 0 and height > 0:
                yield row, column, width * height / step ** 2


def vss_drop(cell, supply, gate_name, unit_current, grid_um, expected_units):
    """Largest difference of source voltage between active units on the supply metal.

    The supply metal is rastered into square cells of one grid step on every metal layer. A cell conducts to
    its neighbours on the same layer with the layer's sheet conductance scaled by the smaller covered
    fraction of the two, and to the cell above or below it through the via cuts that it holds, counted by
    area. The label's pin box is held at 0 V and every active unit's current enters the Metal1 cells over
    its source contacts, split evenly between its fingers and then between each finger's contacts.
    Left out are the contact resistance and the source diffusion, which are alike in every unit, and any
    current that returns through the substrate ties. A via drawn larger than one cut, which the rules forbid,
    counts as the cuts that would fill it.
    """
    wrdata.note(f"VSS drop: extracting {supply} metal and NMOS devices")
    metal_only = Extraction(cell, devices=False)
    supply_nets = metal_only.nets_named(supply)
    if not supply_nets:
        raise MeasurementError(f"no {supply} label on metal")
    if len(supply_nets) > 1:
        raise MeasurementError(f"{supply} is labelled on {len(supply_nets)} metal nets that metal does not join")
    supply_net = supply_nets[0]
    metals = {name: metal_only.shapes(supply_net, name).merged() for name, _ in METALS}
    vias = {name: metal_only.shapes(supply_net, name).merged() for name in VIAS}

    full = Extraction(cell, devices=True)
    if not full.nets_named(gate_name):
        raise MeasurementError(f"no {gate_name} label on metal")
    units = active_units(cell, full, supply, gate_name, metals["Metal1"])
    if len(units) < 2:
        raise MeasurementError(f"{len(units)} active units (gate on {gate_name}, source on {supply}), "
                               "at least two needed")
    if expected_units is not None and len(units) != expected_units:
        raise MeasurementError(f"{len(units)} active units found, {expected_units} expected")
    wrdata.note(f"VSS drop: {len(units)} active units of {unit_current * 1e6:g} uA")

    # raster every metal layer
    step = cell.dbu_of(grid_um)
    extent = db.Box()
    for region in metals.values():
        extent += region.bbox()
    origin = db.Point((extent.left // step) * step, (extent.bottom // step) * step)
    columns = -(-(extent.right - origin.x) // step)
    rows = -(-(extent.top - origin.y) // step)
    pixel = db.Vector(step, step)
    coverage = {}
    for name, region in metals.items():
        if not region.is_empty():
            coverage[name] = np.array(region.rasterize(origin, pixel, columns, rows)) / step ** 2

    # number the covered cells
    numbers = {}
    count = 0
    for name, covered in coverage.items():
        present = covered > 1e-9
        number = np.full(covered.shape, -1)
        number[present] = np.arange(count, count + present.sum())
        count += int(present.sum())
        numbers[name] = number
    wrdata.note(f"VSS drop: {columns} by {rows} cells of {grid_um:g} um, {count} metal nodes")

    # link neighbours on each layer
    first, second, conductance = [], [], []
    for name, sheet in METALS:
        if name not in coverage:
            continue
        number, covered = numbers[name], coverage[name]
        for here, there in (((slice(None), slice(None, -1)), (slice(None), slice(1, None))),
                            ((slice(None, -1), slice(None)), (slice(1, None), slice(None)))):
            linked = (number[here] >= 0) & (number[there] >= 0)
            first.append(number[here][linked])
            second.append(number[there][linked])
            conductance.append(np.minimum(covered[here][linked], covered[there][linked]) / sheet)

    # link the cells above and below each via, counting the cuts in every cell
    for via, (lower, _), (upper, _) in zip(VIAS, METALS, METALS[1:]):
        if vias[via].is_empty() or lower not in numbers or upper not in numbers:
            continue
        width, resistance = VIA_CUTS[via]
        cuts = np.array(vias[via].rasterize(origin, pixel, columns, rows)) * cell.dbu ** 2 / width ** 2
        linked = (cuts > 0) & (numbers[lower] >= 0) & (numbers[upper] >= 0)
        first.append(numbers[lower][linked])
        second.append(numbers[upper][linked])
        conductance.append(cuts[linked] / resistance)
    first = np.concatenate(first)
    second = np.concatenate(second)
    conductance = np.concatenate(conductance)

    # hold the label's pin boxes at 0 V
    grounded = np.zeros(count, dtype=bool)
    for name, _ in METALS:
        if name not in numbers:
            continue
        pins = cell.index(name, PIN_DATATYPE)
        pin_boxes = db.Region(cell.cell.begin_shapes_rec(pins)) if pins is not None else db.Region()
        for datatype in LABEL_DATATYPES:
            index = cell.index(name, datatype)
            if index is None:
                continue
            for shape in cell.cell.each_shape(index):
                if not shape.is_text() or shape.text.string != supply:
                    continue
                point = shape.text.trans.disp.to_p()
                marker = db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1))
                held = pin_boxes.interacting(db.Region(marker)) & metals[name]
                if held.is_empty():
                    held = db.Region(marker.enlarged(db.Vector(step // 2, step // 2))) & metals[name]
                for box in held.each():
                    for row, column, _ in cell_overlaps(box.bbox(), origin, step, columns, rows):
                        if numbers[name][row, column] >= 0:
                            grounded[numbers[name][row, column]] = True
    if not grounded.any():
        raise MeasurementError(f"the {supply} label lies on no rastered metal")

    # inject each unit's current at its source contacts
    injected = np.zeros(count)
    weights = []
    centres = []
    for fingers in units:
        weight = np.zeros(count)
        for contacts in fingers:
            boxes = list(contacts.each())
            for polygon in boxes:
                overlaps = list(cell_overlaps(polygon.bbox(), origin, step, columns, rows))
                share = 1 / (sum(fraction for _, _, fraction in overlaps) * len(boxes) * len(fingers))
                for row, column, fraction in overlaps:
                    number = numbers["Metal1"][row, column]
                    if number >= 0:
                        weight[number] += fraction * share
        if weight.sum() <= 0:
            raise MeasurementError(f"source contacts at {cell.where(fingers[0].bbox().center())} lie on no "
                                   f"rastered {supply} Metal1")
        weight /= weight.sum()
        injected += unit_current * weight
        weights.append(weight)
        merged = db.Region()
        for contacts in fingers:
            merged += contacts
        centres.append(merged.bbox().center())

    voltage, iterations = conjugate_gradient(first, second, conductance, injected, grounded)
    wrdata.note(f"VSS drop: solved in {iterations} iterations")

    # compare the units
    sources = np.array([weight @ voltage for weight in weights])
    order = np.argsort(sources)
    for index in order:
        wrdata.note(f"VSS drop: unit at {cell.where(centres[index])} sits {sources[index] * 1e6:.3f} uV "
                    f"above the {supply} pin")
    low, high = order[0], order[-1]
    drop = float(sources[high] - sources[low])
    wrdata.note(f"VSS drop: {drop * 1e6:.3f} uV from the unit at {cell.where(centres[low])} "
                f"to the unit at {cell.where(centres[high])}")
    return drop


def terminal_shapes(extraction, device, terminal):
    """Shapes of one device terminal, merged into one region."""
    net = device.net_for_terminal(terminal)
    shapes = db.Region()
    for reference in net.each_terminal():
        if reference.device().id() == device.id() and reference.terminal_id() == terminal:
            for region in extraction.l2n.shapes_of_terminal(reference, db.ICplxTrans()).values():
                shapes += region
    return shapes


def labels_on_metal(cell):
    names = set()
    for name, _ in METALS:
        for datatype in LABEL_DATATYPES:
            index = cell.index(name, datatype)
            if index is not None:
                names |= {shape.text.string for shape in cell.cell.each_shape(index) if shape.is_text()}
    return names


def stacked_units(cell, extraction, supply, gate_name):
    """Units as stacks of devices gated by the gate net, from the supply up to the first labelled net.

    Every finger is its own device, so the fingers between the same two nets form one stage of a stack.
    Returns the drain label and the gate shapes of every unit.
    """
    stages = {}
    nets = {}
    for device, terminals in gated_devices(extraction, gate_name):
        ends = [device.net_for_terminal(terminals[side]) for side in ("S", "D")]
        if None in ends:
            raise MeasurementError(f"device at {cell.where(device.trans.disp)} has an open source or drain")
        for net in ends:
            nets[net.cluster_id] = net
        key = tuple(sorted(net.cluster_id for net in ends))
        stages.setdefault(key, db.Region())
        stages[key] += terminal_shapes(extraction, device, terminals["G"])
    touching = {}
    for key in stages:
        for cluster in set(key):
            touching.setdefault(cluster, []).append(key)

    # climb each stack from its supply end
    units = []
    for start in [key for key in stages if any(nets[cluster].name == supply for cluster in key)]:
        gates = stages[start].dup()
        key = start
        here = next(cluster for cluster in key if nets[cluster].name == supply)
        for _ in range(len(stages)):
            here = key[1] if key[0] == here else key[0]
            if nets[here].name:
                break
            onward = [other for other in touching[here] if other != key]
            if len(onward) != 1:
                raise MeasurementError(f"the stack at {cell.where(gates.bbox().center())} goes on to {len(onward)} "
                                       f"devices at an unlabelled node, one expected")
            key = onward[0]
            gates += stages[key]
        else:
            raise MeasurementError(f"the stack at {cell.where(gates.bbox().center())} closes on itself")
        units.append((nets[here].name, gates))
    return units


def centroid_offset(cell, supply, gate_name, groups):
    """Largest distance in x or in y between the centroid of the units whose drain is the gate net and that of
    any other group.

    A unit's group is the label that its stack reaches, and its position is the area centroid of its gates.
    """
    wrdata.note(f"centroid: extracting NMOS devices gated by {gate_name}")
    extraction = Extraction(cell, devices=True)
    if not extraction.nets_named(gate_name):
        raise MeasurementError(f"no {gate_name} label on metal")
    if groups is None:
        groups = sorted(labels_on_metal(cell) - {supply})
    if gate_name not in groups:
        groups = [gate_name] + list(groups)

    # place every unit in its group
    positions = {group: [] for group in groups}
    for name, gates in stacked_units(cell, extraction, supply, gate_name):
        boxes = boxes_of(cell, gates, "gate")
        areas = (boxes[:, 2] - boxes[:, 0]) * (boxes[:, 3] - boxes[:, 1])
        centre = np.array([(boxes[:, 0] + boxes[:, 2]) @ areas, (boxes[:, 1] + boxes[:, 3]) @ areas]) / 2 / areas.sum()
        if name not in positions:
            raise MeasurementError(f"the unit at ({centre[0]:.3f}, {centre[1]:.3f}) reaches {name}, "
                                   f"which is not one of the groups {' '.join(groups)}")
        positions[name].append(centre)
    if not positions[gate_name]:
        raise MeasurementError(f"no unit has its drain on {gate_name}")
    missing = [group for group in groups if not positions[group]]
    if missing:
        raise MeasurementError(f"no unit reaches {' '.join(missing)}")

    # compare each group with the one on the gate net
    centroids = {group: np.mean(points, axis=0) for group, points in positions.items()}
    for group in groups:
        x, y = centroids[group]
        count = len(positions[group])
        wrdata.note(f"centroid: {group} at ({x:.3f}, {y:.3f}), {count} unit" + "s" * (count != 1))
    reference = centroids[gate_name]
    worst, worst_group = 0.0, gate_name
    for group in groups:
        offset = float(np.max(np.abs(centroids[group] - reference)))
        if group != gate_name and offset >= worst:
            worst, worst_group = offset, group
    wrdata.note(f"centroid: largest offset {worst:.4f} um, {worst_group} from {gate_name}")

    # drop the rounding noise of the means, far below the database unit
    return round(worst, 6)


def check_ports(cell, netlist):
    """Fail unless the simulated netlist's subcircuit of this cell has the ports labelled in the layout."""
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"no netlist at {path}")
    ports = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell.cell.name:
            ports = {field for field in fields[2:] if "=" not in field}
    if ports is None:
        raise MeasurementError(f"{path} has no subcircuit {cell.cell.name}")

    labels = labels_on_metal(cell)
    if labels != ports:
        raise MeasurementError(f"{cell.cell.name}: labels {' '.join(sorted(labels - ports)) or 'none'} are no ports "
                               f"of the netlist, and ports {' '.join(sorted(ports - labels)) or 'none'} have no label")
    wrdata.note(f"{cell.cell.name}: the {len(ports)} ports of {path.name} are labelled in the layout")


def main(argv):
    parser = argparse.ArgumentParser(description="LU.b, wide-line space, VSS drop and centroid offset of a drawn cell.")
    parser.add_argument("gds", help="layout to measure")
    parser.add_argument("--cell", help="cell to measure (default: the single top cell)")
    parser.add_argument("--lub", action="store_true", help="measure LU.b")
    parser.add_argument("--spacing", action="store_true", help="count wide-line space violations")
    parser.add_argument("--vss-drop", action="store_true", help="estimate the VSS drop between active units")
    parser.add_argument("--supply", default="VSS", help="supply label (default VSS)")
    parser.add_argument("--gate", default="IREF", help="gate label of the active units (default IREF)")
    parser.add_argument("--unit-current", type=float, default=2.5e-6, help="current of one unit in A")
    parser.add_argument("--grid", type=float, default=0.5, help="raster step of the VSS metal in um")
    parser.add_argument("--units", type=int, help="number of active units that must be found")
    parser.add_argument("--centroid", action="store_true",
                        help="measure the centroid offset of each group of units from the group on the gate net")
    parser.add_argument("--groups", help="comma-separated drain labels of the groups (default: every label but the "
                                         "supply)")
    parser.add_argument("--netlist", help="simulated netlist whose subcircuit of the cell must have the labelled ports")
    args = parser.parse_args(argv)
    if not (args.lub or args.spacing or args.vss_drop or args.centroid):
        args.lub = args.spacing = True
    if args.grid <= 0 or args.unit_current <= 0:
        raise MeasurementError("--grid and --unit-current must be positive")

    cell = Drawing(args.gds, args.cell)
    if args.netlist:
        check_ports(cell, args.netlist)
    figures = []
    if args.lub:
        figures.append(("lub_worst_um", latchup_worst(cell)))
    if args.spacing:
        figures.append(("spacing_violations", wide_space_violations(cell)))
    if args.vss_drop:
        drop = vss_drop(cell, args.supply, args.gate, args.unit_current, args.grid, args.units)
        figures.append(("vss_drop_uv", drop * 1e6))
    if args.centroid:
        groups = [group for group in args.groups.split(",") if group] if args.groups else None
        figures.append(("centroid_offset_um", centroid_offset(cell, args.supply, args.gate, groups)))
    wrdata.report(figures)


if __name__ == "__main__":
    wrdata.run(main)
