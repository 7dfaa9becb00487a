"""Kit devices and labels for the drawn cells"""

import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

# database units per micrometre
UM = 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Substrate": (40, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
              "TopMetal1": (126, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25),
               "TopMetal1": (126, 25)}


def new_layout(name):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 1 / UM
    return layout, layout.create_cell(name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, kind, **params):
    """One kit PCell; give sizes as strings such as '10u'."""
    cell = layout.create_cell(kind, "SG13_dev", {key: value for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"kit has no PCell {kind}")
    return cell


def place(top, cell, x, y, rotation=0, mirror=False):
    """Place a cell with its origin at (x, y) in micrometres."""
    transform = db.Trans(rotation, mirror, round(x * UM), round(y * UM))
    return top.insert(db.CellInstArray(cell.cell_index(), transform))


def box(top, name, left, bottom, right, top_edge):
    """Draw a rectangle in micrometres."""
    layout = top.layout()
    top.shapes(layer(layout, name)).insert(db.Box(round(left * UM), round(bottom * UM),
                                                  round(right * UM), round(top_edge * UM)))


def port(top, metal, name, x, y, size=1.0):
    """Label a port: a pin box and a text on the metal at (x, y)."""
    layout = top.layout()
    half = round(size * UM / 2)
    centre = db.Point(round(x * UM), round(y * UM))
    top.shapes(layout.layer(*PIN_LAYERS[metal])).insert(db.Box(centre.x - half, centre.y - half,
                                                               centre.x + half, centre.y + half))
    top.shapes(layout.layer(*TEXT_LAYERS[metal])).insert(db.Text(name, db.Trans(centre)))


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)
    print(f"layout: wrote {path}")


# Cut size, space and metal margin per via layer (um). The space is the one for arrays larger than 3 by 3,
# and the margin covers the endcap enclosure, so any array drawn here passes.
# Contacts take the Cnt.b1 space and the poly and Activ margin.
CUTS = {"Cont": (0.16, 0.20, 0.07), "Via1": (0.19, 0.29, 0.06), "Via2": (0.19, 0.29, 0.06),
        "Via3": (0.19, 0.29, 0.06), "Via4": (0.19, 0.29, 0.06), "TopVia1": (0.42, 0.42, 0.42)}
METAL_STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUT_STACK = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


def cuts(top, name, left, bottom, right, top_edge):
    """Fill a rectangle with a centred array of cuts, at least one."""
    size, space, margin = CUTS[name]
    pitch = size + space
    columns = max(1, int((right - left - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((top_edge - bottom - 2 * margin - size) / pitch + 1e-6) + 1)

    # snap the first cut to the 5 nm grid
    x_start = round(((left + right) / 2 - (columns * pitch - space) / 2) * 200) / 200
    y_start = round(((bottom + top_edge) / 2 - (rows * pitch - space) / 2) * 200) / 200
    for column in range(columns):
        for row in range(rows):
            x, y = x_start + column * pitch, y_start + row * pitch
            box(top, name, x, y, x + size, y + size)


def via_stack(top, lower, upper, left, bottom, right, top_edge):
    """Metal on every level from lower to upper over a rectangle, joined by cut arrays."""
    first, last = METAL_STACK.index(lower), METAL_STACK.index(upper)
    for level in range(first, last + 1):
        box(top, METAL_STACK[level], left, bottom, right, top_edge)
    for level in range(first, last):
        cuts(top, CUT_STACK[level], left, bottom, right, top_edge)


class Mos:
    """One kit MOS with its Activ lower left corner at (x, y), and where its fingers lie."""

    def __init__(self, top, kind, width, length, fingers, x, y):
        place(top, device(top.layout(), kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers), x, y)
        pitch = length + 0.38
        self.x, self.y = x, y
        self.top = y + width / fingers
        self.right = x + 0.3 + fingers * pitch
        self.strips = [x + 0.15 + index * pitch for index in range(fingers + 1)]
        self.gate_left = x + 0.34
        self.gate_right = x + 0.34 + (fingers - 1) * pitch + length
        self.centre = (self.gate_left + self.gate_right) / 2


def strap(top, left, right, edge, side):
    """Strap poly fingers beyond an Activ edge (side 1 above, -1 below) and contact the strap along its length."""
    y = edge + side * 0.43
    near, far = edge + side * 0.15, edge + side * 0.68
    box(top, "GatPoly", left, min(near, far), right, max(near, far))
    cuts(top, "Cont", left, y - 0.25, right, y + 0.25)
    box(top, "Metal1", left + 0.02, y - 0.13, right - 0.02, y + 0.13)
    return y
