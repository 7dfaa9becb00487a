#!/usr/bin/env python3
"""Starved pin and supply currents"""

import argparse

import numpy as np

import wrdata
from power_down import window_average
from wrdata import MeasurementError

MIN_POINTS = 3


def main(argv):
    parser = argparse.ArgumentParser(description="Largest current that a starved sunk pin sources, and the mean VDD "
                                                 "current, over a window.")
    parser.add_argument("--data", required=True, help="wrdata transient table with time, the pin and the VDD current")
    parser.add_argument("--pin", required=True, help="column of the pin's ammeter, positive when the pin sinks")
    parser.add_argument("--supply", default="i_vdd", help="column of the VDD current, positive as drawn")
    parser.add_argument("--from", dest="start", type=float, required=True, help="start of the window, seconds")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="end of the window, seconds")
    parser.add_argument("--source-name", default="source_na", help="name of the printed sourced current, nA")
    parser.add_argument("--supply-name", default="idd_ua", help="name of the printed VDD current, uA")
    args = parser.parse_args(argv)
    if not args.stop > args.start:
        raise MeasurementError(f"window {args.start:g} s to {args.stop:g} s is empty")

    # read the record
    table = wrdata.read(args.data, min_rows=MIN_POINTS)
    time = table.column("time")
    pin = table.column(args.pin)
    supply = table.column(args.supply)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{args.data}: time goes backwards")
    if args.start < time[0] or args.stop > time[-1]:
        raise MeasurementError(f"window {args.start:.6g} s to {args.stop:.6g} s is not inside the record "
                               f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = (time >= args.start) & (time <= args.stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise MeasurementError(f"{args.data}: {np.count_nonzero(inside)} points in the window, "
                               f"at least {MIN_POINTS} needed")

    # find the largest sourced current
    sourced = -pin[inside]
    worst = int(np.argmax(sourced))
    source_na = float(sourced[worst]) * 1e9
    wrdata.note(f"{args.pin}: largest sourced current {source_na:+.4f} nA at {time[inside][worst] * 1e6:.4f} us")

    # Average the supply over time, not over samples, because the time step is uneven.
    idd_ua = window_average(time, supply, args.start, args.stop) * 1e6
    if not idd_ua > 0:
        raise MeasurementError(f"{args.supply} averages {idd_ua:.6g} uA from {args.start:.6g} s to {args.stop:.6g} s, "
                               "and a drawn supply current is positive")
    wrdata.note(f"{args.supply}: mean {idd_ua:.4f} uA")

    wrdata.report([(args.source_name, source_na), (args.supply_name, idd_ua)])


if __name__ == "__main__":
    wrdata.run(main)
