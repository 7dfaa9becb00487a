#!/usr/bin/env python3
"""Loop gain by voltage injection"""

import argparse
import os
import pathlib
import re

import loop_gain
import wrdata
from wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]

DECK = """GUIDOR loop gain of every equalization loop by voltage injection
.include {header}
.include {netlist}
{injected}
.include {root}/benches/fixture.sp
{top}
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {{vdd}}
Ven en_drv 0 {{vdd}}
Vsw sw 0 {{vdd}}
Vswb swb 0 0
Vx x 0 0.5
Bsrc vb_src 0 V = 0.4 + V(x)*({{vdd}}-1.8)
Bsnk vb_snk 0 V = 1.4 + V(x)*({{vdd}}-1.8)

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor md_wire={md_wire}
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
foreach position {positions}
  alter Vx dc = $position
  op
{measure}
end
.endc
.end
"""

# print the smallest VDS in each amplifier's output branch, then inject at each loop in turn
HEADROOM = """  let branch = vector(4)
  let branch[0] = v(vdd) - v(xdut.{instance}.op)
  let branch[1] = v(xdut.{instance}.op) - v(xdut.{output})
  let branch[2] = v(xdut.{output}) - v(xdut.{instance}.on)
  let branch[3] = v(xdut.{instance}.on)
  let headroom_{name} = vecmin(branch)"""
INJECT = """  alter @v.xdut.{instance}.vinject[acmag] = 1
  ac dec 20 100 1g
  let t = -v(xdut.{instance}.fed_back)/v(xdut.{instance}.inject)
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_{name}_{{$position}}.dat t_re t_im
  alter @v.xdut.{instance}.vinject[acmag] = 0"""

MOS = re.compile(r"sg13_hv_[np]mos$", re.IGNORECASE)


def subcircuit(text, cell):
    """Lines of one subcircuit, from .subckt to .ends, joined with continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasurementError(f"netlist has no subcircuit {cell}")
    return match.group(0).splitlines()


def model_field(fields):
    """Index of the MOS model name in an instance line, the field before its parameters."""
    for index, field in enumerate(fields[1:], 1):
        if "=" in field:
            return index - 1
    return len(fields) - 1


def inject(text, cell, node):
    """Copy a cell as CELL_injected, with the gate of the one MOS on NODE moved to a source in series."""
    lines = subcircuit(text, cell)
    header = lines[0].split()
    header[1] = f"{cell}_injected"
    lines[0] = " ".join(header)

    # find the amplifier input, the only MOS with its gate on the fed-back node
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not MOS.match(fields[model_field(fields)]):
            continue
        if fields[2].lower() == node.lower():
            found.append(index)
    if len(found) != 1:
        raise MeasurementError(f"{cell} has {len(found)} MOS devices with a gate on {node}, exactly one expected")
    fields = lines[found[0]].split()
    fields[2] = "inject"
    lines[found[0]] = " ".join(fields)

    # The source sits in series inside the loop. The copy of the fed-back node has a name of the cell's own,
    # because a node that is a port of the cell takes the name of the net outside it.
    lines.insert(-1, f"Vinject inject {node} dc 0 ac 0")
    lines.insert(-1, f"Eprobe fed_back 0 {node} 0 1")
    return "\n".join(lines)


def top_level(text, instance, cell):
    """The top level with one instance taken from the injected copy."""
    pattern = rf"^({re.escape(instance)}\s.*\s){re.escape(cell)}\s*$"
    top, count = re.subn(pattern, rf"\g<1>{cell}_injected", text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"top level has {count} instances {instance} of {cell}, exactly one expected")
    return top


def parse_loop(text):
    """NAME=CELL:INSTANCE:NODE, the loop's name being its amplifier output net in the top level."""
    match = re.fullmatch(r"(\w+)=(\w+):(\w+):(\w+)", text)
    if match is None:
        raise MeasurementError(f"loop {text!r} is not NAME=CELL:INSTANCE:NODE")
    return match.groups()


def deck(header, netlist, loops, positions, md_wire):
    cells = pathlib.Path(netlist).read_text()
    top = (ROOT / "spice/guidor.sp").read_text()
    injected = []
    measure = []
    for name, cell, instance, node in loops:
        injected.append(inject(cells, cell, node))
        top = top_level(top, instance, cell)
        measure.append(HEADROOM.format(name=name, instance=instance, output=name))
    measure.append("  wrdata headroom_{$position}.dat " + " ".join(f"headroom_{name}" for name, *_ in loops))
    measure += [INJECT.format(name=name, instance=instance) for name, _, instance, _ in loops]
    return DECK.format(header=header, netlist=netlist, root=ROOT, injected="\n".join(injected), top=top,
                       positions=" ".join(positions), measure="\n".join(measure), md_wire=md_wire)


def headroom(folder, loops, positions):
    """Smallest output-branch VDS of each loop over the positions."""
    figures = []
    for name, *_ in loops:
        values = [wrdata.read(folder / f"headroom_{position}.dat").column(f"headroom_{name}")[0]
                  for position in positions]
        figures.append((f"headroom_{name}_v", min(values)))
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="Phase margin of every loop from a voltage injected at its amplifier input.")
    parser.add_argument("--loop", action="append", required=True, type=parse_loop,
                        help="NAME=CELL:INSTANCE:NODE, the loop's amplifier output, its cell and instance, and "
                             "the fed-back net on the amplifier's input gate; repeat for every loop")
    parser.add_argument("--positions", required=True, help="comma-separated bench positions across the window")
    parser.add_argument("--md-wire", type=float, default=1.0, help="factor on the estimated mirror-drain wire loads")
    args = parser.parse_args(argv)
    positions = args.positions.split(",")

    # read what signoff gives the run
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set, so this must run under signoff") from None
    folder = pathlib.Path(folder)

    # write and run the deck
    wrdata.note(f"injecting at {len(args.loop)} loops, {len(positions)} positions, mirror-drain wire x{args.md_wire:g}")
    wrdata.simulate(folder, "injection", deck(header, netlist, args.loop, positions, args.md_wire))

    # each loop's smallest margin and its crossing, then every table's figures
    worst = []
    for name, *_ in args.loop:
        margin, crossing = min(loop_gain.measure(folder / f"loop_{name}_{position}.dat")[:2] for position in positions)
        worst += [(f"pm_{name}_deg", margin), (f"ugf_{name}_hz", crossing)]
    wrdata.report(headroom(folder, args.loop, positions) + worst)
    return loop_gain.main(["--dir", str(folder), "--loops", ",".join(name for name, *_ in args.loop),
                           "--positions", args.positions])


if __name__ == "__main__":
    wrdata.run(main)
