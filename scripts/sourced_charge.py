#!/usr/bin/env python3
"""Charge that a sunk pin sources"""

import argparse

import numpy as np

import wrdata
from wrdata import MeasurementError

MIN_POINTS = 3


def main(argv):
    parser = argparse.ArgumentParser(description="Charge that a sunk pin sources over a window, from its ammeter.")
    parser.add_argument("--data", required=True, help="wrdata transient table with time and the pin's ammeter")
    parser.add_argument("--pin", required=True, help="column of the pin's ammeter, positive when the pin sinks")
    parser.add_argument("--from", dest="start", type=float, required=True, help="start of the window, seconds")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="end of the window, seconds")
    parser.add_argument("--name", default="charge_pc", help="name of the printed charge, pC")
    args = parser.parse_args(argv)
    if not args.stop > args.start:
        raise MeasurementError(f"window {args.start:g} s to {args.stop:g} s is empty")

    table = wrdata.read(args.data, min_rows=MIN_POINTS)
    time = table.column("time")
    pin = table.column(args.pin)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{args.data}: time goes backwards")
    if args.start < time[0] or args.stop > time[-1]:
        raise MeasurementError(f"window {args.start:.6g} s to {args.stop:.6g} s is not inside the record "
                               f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    # integrate only what flows out of the pin, over time, because the time step is uneven
    grid = np.concatenate([[args.start], time[(time > args.start) & (time < args.stop)], [args.stop]])
    sourced = np.maximum(0.0, -np.interp(grid, time, pin))
    if grid.size < MIN_POINTS:
        raise MeasurementError(f"{args.data}: {grid.size} points in the window, at least {MIN_POINTS} needed")
    charge_pc = float(np.sum(np.diff(grid) * (sourced[1:] + sourced[:-1]) / 2)) * 1e12
    wrdata.note(f"{args.pin}: {charge_pc:.4f} pC sourced from {args.start * 1e6:.4g} us to {args.stop * 1e6:.4g} us")
    wrdata.report([(args.name, charge_pc)])


if __name__ == "__main__":
    wrdata.run(main)
