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

DECK = """GUIDOR loop gain by voltage injection at an amplifier input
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
Vsrc vb_src 0 {{0.4 + 0.5*(vdd-1.8)}}
Vsnk vb_snk 0 {{1.4 + 0.5*(vdd-1.8)}}

xdut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_snk sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
let t = -v(xdut.{instance}.fed_back)/v(xdut.{instance}.inject)
let t_re = real(t)
let t_im = imag(t)
wrdata {data} t_re t_im
.endc
.end
"""


def subcircuit(text, cell):
    """Lines of one subcircuit, from .subckt to .ends, joined with continuation lines."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b.*?$", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise MeasurementError(f"netlist has no subcircuit {cell}")
    return match.group(0).splitlines()


def inject(text, cell, device, node):
    """Copy a cell as CELL_injected, with DEVICE's gate moved from NODE to a source in series."""
    lines = subcircuit(text, cell)
    header = lines[0].split()
    header[1] = f"{cell}_injected"
    lines[0] = " ".join(header)

    # move the gate, the second terminal of a MOS subcircuit instance
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise MeasurementError(f"{cell} has {len(found)} devices named {device}, exactly one expected")
    fields = lines[found[0]].split()
    if len(fields) < 5 or fields[2].lower() != node.lower():
        raise MeasurementError(f"{device} in {cell} has no gate on {node}: {lines[found[0]]}")
    fields[2] = "inject"
    lines[found[0]] = " ".join(fields)

    # the source in series, inside the loop, and a copy of the fed-back node under a name of the cell's
    # own, because a node that is a port of the cell takes the name of the net outside it
    lines.insert(-1, f"Vinject inject {node} dc 0 ac 1")
    lines.insert(-1, f"Eprobe fed_back 0 {node} 0 1")
    return "\n".join(lines)


def top_level(text, instance, cell):
    """The top level with one instance taken from the injected copy."""
    pattern = rf"^({re.escape(instance)}\s.*\s){re.escape(cell)}\s*$"
    top, count = re.subn(pattern, rf"\g<1>{cell}_injected", text, flags=re.IGNORECASE | re.MULTILINE)
    if count != 1:
        raise MeasurementError(f"top level has {count} instances {instance} of {cell}, exactly one expected")
    return top


def main(argv):
    parser = argparse.ArgumentParser(description="Phase margin of one loop from a voltage injected at an amplifier input.")
    parser.add_argument("--cell", required=True, help="leaf cell that holds the amplifier")
    parser.add_argument("--instance", required=True, help="instance of the cell in the top level")
    parser.add_argument("--device", required=True, help="input device whose gate is broken")
    parser.add_argument("--node", required=True, help="net on that gate, the fed-back mirror drain")
    parser.add_argument("--name", required=True, help="prefix of the printed figures")
    args = parser.parse_args(argv)

    # read what signoff gives the run
    try:
        header, netlist, folder = (os.environ[key] for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set, so this must run under signoff") from None
    folder = pathlib.Path(folder)
    cells = pathlib.Path(netlist).read_text()

    # write and run the deck
    data = f"injection_{args.name}.dat"
    wrdata.note(f"running injection_{args.name}.sp")
    wrdata.simulate(folder, f"injection_{args.name}",
                    DECK.format(header=header, netlist=netlist, root=ROOT, data=data,
                                injected=inject(cells, args.cell, args.device, args.node),
                                top=top_level((ROOT / "spice/guidor.sp").read_text(), args.instance, args.cell),
                                instance=args.instance, node=args.node))

    margin, crossing, dc_gain = loop_gain.measure(folder / data)
    wrdata.report([(f"{args.name}_pm_deg", margin), (f"{args.name}_ugf_hz", crossing),
                   (f"{args.name}_dc_gain_db", dc_gain)])


if __name__ == "__main__":
    wrdata.run(main)
