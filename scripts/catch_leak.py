#!/usr/bin/env python3
"""Catch-path leakage of the sunk loop cells"""

import argparse

import wrdata
from wrdata import MeasurementError


def main(argv):
    parser = argparse.ArgumentParser(description="Largest share of a mirror drain's current that does not come "
                                                 "from its pin, over the cells and the operating points.")
    parser.add_argument("--data", required=True, nargs="+",
                        help="one-row wrdata tables of an operating point, with v_pin and md_CELL and pin_CELL "
                             "for each cell")
    parser.add_argument("--cells", required=True, help="comma-separated cells to judge")
    parser.add_argument("--min-copy", type=float, required=True,
                        help="least mirror drain current of a working cell, amperes")
    parser.add_argument("--name", default="catch_leak_pct", help="name of the printed figure")
    args = parser.parse_args(argv)
    cells = [cell.strip() for cell in args.cells.split(",") if cell.strip()]
    if not cells:
        raise MeasurementError("no cells to judge")
    if not args.min_copy > 0:
        raise MeasurementError("--min-copy must be positive")

    # read every operating point
    points = []
    for path in args.data:
        table = wrdata.read(path)
        if len(table) != 1:
            raise MeasurementError(f"{path}: {len(table)} rows, exactly one operating point expected")
        row = {"v_pin": float(table.column("v_pin")[0])}
        for cell in cells:
            row[f"md_{cell}"] = float(table.column(f"md_{cell}")[0])
            row[f"pin_{cell}"] = float(table.column(f"pin_{cell}")[0])
        points.append((path, row))

    # share of each copy that bypasses the pin
    worst = 0.0
    for cell in cells:
        shares = []
        for path, row in points:
            drain, pin = row[f"md_{cell}"], row[f"pin_{cell}"]

            # A cell that carries no copy leaks nothing measurable, so its share would pass unseen.
            if drain < args.min_copy:
                raise MeasurementError(f"{path}: {cell} draws {drain * 1e6:.6g} uA into its mirror drain, under the "
                                       f"{args.min_copy * 1e6:g} uA of a working copy, so its share is undefined")
            share = abs(drain - pin) / drain * 100
            wrdata.note(f"{cell} at {row['v_pin']:.3f} V: mirror drain {drain * 1e6:.6f} uA, pin {pin * 1e6:.6f} uA, "
                        f"{(drain - pin) * 1e12:+.3f} pA")
            shares.append(share)
        wrdata.note(f"{cell}: {max(shares):.6g} %")
        worst = max(worst, max(shares))

    wrdata.report([(args.name, worst)])


if __name__ == "__main__":
    wrdata.run(main)
