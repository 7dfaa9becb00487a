#!/usr/bin/env python3
"""Mirror drain offset"""

import argparse
import os

import numpy as np

import wrdata
from ratio_error import MIN_POINTS, check_sweep
from wrdata import MeasurementError

# loop, mirror drain column, reference column, bench voltage column
LOOPS = [
    ("col", "v_mdc", "v_vgn", "v_snk"),
    ("up", "v_md_up", "v_vcol", "v_src"),
    ("down", "v_mdm", "v_vgn", "v_snk"),
    ("div1", "v_md1", "v_vgn", "v_snk"),
    ("div2", "v_md2", "v_vgn", "v_snk"),
    ("div3", "v_md3", "v_vgn", "v_snk"),
]


def measure(path, loops, points=None, vdd=None):
    """Largest distance of each loop's mirror drain from its reference over the sweep, in mV, with its point."""
    table = wrdata.read(path)
    voltages = sorted({voltage for _, _, _, voltage in loops})
    names = sorted({column for entry in loops for column in entry[1:3]}) + voltages
    data = table.columns(names)
    if len(table) < MIN_POINTS:
        raise MeasurementError(f"{path}: {len(table)} points, at least {MIN_POINTS} needed")
    check_sweep(path, data, len(table), points, vdd, voltages)

    offsets = {}
    for loop, drain, reference, voltage in loops:
        distance = np.abs(data[drain] - data[reference]) * 1e3
        index = int(np.argmax(distance))
        offsets[loop] = (float(distance[index]), float(data[voltage][index]))
    return offsets


def main(argv):
    parser = argparse.ArgumentParser(description="Largest difference between each loop's mirror drain and its "
                                                 "reference node over DC sweeps.")
    parser.add_argument("files", nargs="+", help="wrdata tables of the ratio sweeps")
    parser.add_argument("--loops", required=True,
                        help=f"comma-separated loops to judge ({', '.join(entry[0] for entry in LOOPS)})")
    parser.add_argument("--points", type=int, required=True, help="points that every sweep must hold")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply, for the windows that the bench voltages must cover (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.vdd is None:
        raise MeasurementError("no supply given (--vdd or SIGNOFF_VDD), so the windows cannot be checked")

    # pick the loops
    known = {entry[0]: entry for entry in LOOPS}
    chosen = [loop.strip() for loop in args.loops.split(",") if loop.strip()]
    unknown = [loop for loop in chosen if loop not in known]
    if unknown or not chosen:
        raise MeasurementError(f"unknown or no loop {', '.join(unknown)} (known: {', '.join(known)})")
    loops = [known[loop] for loop in chosen]
    wrdata.note(f"windows at VDD = {args.vdd:g} V, {args.points} points a sweep, loops {', '.join(chosen)}")

    worst = {loop: 0.0 for loop in chosen}
    for path in args.files:
        offsets = measure(path, loops, args.points, args.vdd)
        for loop, (offset, voltage) in offsets.items():
            wrdata.note(f"{path}: {loop} {offset:.4f} mV at bench voltage {voltage:.3f} V")
            worst[loop] = max(worst[loop], offset)

    # report the worst and each loop
    figures = [("drain_offset_max_mv", max(worst.values()))]
    figures += [(f"drain_offset_{loop}_mv", worst[loop]) for loop in chosen]
    wrdata.report(figures)


if __name__ == "__main__":
    wrdata.run(main)
