#!/usr/bin/env python3
"""Write an xschem schematic from a cell's device list."""
import argparse
import importlib.util
import pathlib
import sys

SYMBOLS = {
    "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ("d", "g", "s", "b"), "sg13_hv_nmos"),
    "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ("d", "g", "s", "b"), "sg13_hv_pmos"),
    "cmim": ("sg13g2_pr/cap_cmim.sym", ("plus", "minus"), "cap_cmim"),
    "wire": ("devices/capa.sym", ("p", "m"), None),
}

# pin offsets of the kit symbols, from their .sym files
PIN_OFFSETS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
    "cmim": {"plus": (0, -30), "minus": (0, 30)},
    "wire": {"p": (0, -30), "m": (0, 30)},
}

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

# length of the wire from each pin to its label, away from the symbol
STUB = 40
SIDE_STUB = {"g": 60, "b": 110}

COLUMN_PITCH = 640
ROW_PITCH = 260
COLUMNS = 4


def load_cell(path):
    # let a cell import the shared parts beside it
    sys.path.insert(0, str(path.resolve().parent))
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for key in ("PORTS", "DEVICES"):
        if not hasattr(module, key):
            sys.exit(f"mksch: {path} defines no {key}")
    return module


def quote(text):
    return text.replace("{", "(").replace("}", ")")


def device_lines(index, device):
    name, kind, nets, params, comment = device
    if kind not in SYMBOLS:
        sys.exit(f"mksch: {name} has unknown kind {kind}")
    symbol, terminals, model = SYMBOLS[kind]
    if sorted(nets) != sorted(terminals):
        sys.exit(f"mksch: {name} needs terminals {terminals}, has {sorted(nets)}")
    x = (index % COLUMNS) * COLUMN_PITCH
    y = (index // COLUMNS) * ROW_PITCH
    if model is None:
        attrs = [f"name={name}"]
        defaults = {"m": 1}
    else:
        attrs = [f"name={name}", f"model={model}", "spiceprefix=X"]
        defaults = {"ng": 1, "m": 1} if kind != "cmim" else {"m": 1}
    for key, value in {**defaults, **params}.items():
        attrs.append(f"{key}={value}")
    lines = [f"C {{{symbol}}} {x} {y} 0 0 {{{chr(10).join(attrs)}}}"]
    for count, terminal in enumerate(terminals):
        dx, dy = PIN_OFFSETS[kind][terminal]
        if dy:
            sx, sy = 0, STUB if dy > 0 else -STUB
        else:
            length = SIDE_STUB.get(terminal, STUB)
            sx, sy = length if dx > 0 else -length, 0
        pin_x, pin_y = x + dx, y + dy
        label_x, label_y = pin_x + sx, pin_y + sy
        net = nets[terminal]
        lines.append(f"N {pin_x} {pin_y} {label_x} {label_y} {{lab={net}}}")
        lines.append(
            f"C {{devices/lab_pin.sym}} {label_x} {label_y} 0 {0 if sx < 0 or sx == 0 and sy < 0 else 1} "
            f"{{name=l{index}_{count} sig_type=std_logic lab={net}}}")
    lines.append(f"T {{{quote(comment)}}} {x - 80} {y + 95} 0 0 0.25 0.25 {{layer=4}}")
    return lines


def write_schematic(cell, out):
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    title = getattr(cell, "TITLE", "")
    if title:
        lines.append(f"T {{{quote(title)}}} 0 -200 0 0 0.5 0.5 {{}}")
    for number, (port, direction) in enumerate(cell.PORTS):
        if direction not in PORT_SYMBOLS:
            sys.exit(f"mksch: port {port} has unknown direction {direction}")
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -300 {number * 40} 0 0 "
                     f"{{name=p{number} lab={port} sim_pinnumber={number + 1}}}")
    names = set()
    for index, device in enumerate(cell.DEVICES):
        if device[0] in names:
            sys.exit(f"mksch: device {device[0]} is listed twice")
        names.add(device[0])
        lines.extend(device_lines(index, device))
    out.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", type=pathlib.Path, help="cell description, cells/NAME.py")
    parser.add_argument("schematic", type=pathlib.Path, help="schematic to write, NAME.sch")
    args = parser.parse_args()
    write_schematic(load_cell(args.cell), args.schematic)
    print(f"mksch: wrote {args.schematic}")


if __name__ == "__main__":
    main()
