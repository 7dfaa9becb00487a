#!/usr/bin/env python3
"""Disabled supply and pin currents"""

import argparse

import numpy as np

import wrdata
from wrdata import MeasurementError

PINS = ["i_isrc20", "i_isnk20", "i_isnk10", "i_isnk5", "i_isnk2p5"]
MIN_POINTS = 3


def window_average(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(([edges[0]], values[inside], [edges[1]]))

    # The time step is uneven, so the average is the trapezoidal integral over the window.
    area = np.sum(0.5 * (window_values[1:] + window_values[:-1]) * np.diff(window_time))
    return area / (stop - start)


def main(argv):
    parser = argparse.ArgumentParser(description="Average VDD and pin currents over a window while disabled.")
    parser.add_argument("--data", required=True, help="wrdata transient table with time, i_vdd and the pin currents")
    parser.add_argument("--from", dest="start", type=float, required=True, help="start of the window, seconds")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="end of the window, seconds")
    parser.add_argument("--idd-max-ua", type=float, default=1.0, help="limit on the VDD current, uA")
    parser.add_argument("--pin-max-na", type=float, default=10.0, help="limit on each pin current, nA")
    args = parser.parse_args(argv)
    if not args.stop > args.start:
        parser.error("--to must be later than --from")

    # read the record
    table = wrdata.read(args.data)
    time = table.column("time")
    currents = table.columns(["i_vdd"] + PINS)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{args.data}: time goes backwards")
    if args.start < time[0] or args.stop > time[-1]:
        raise MeasurementError(f"window {args.start:.6g} s to {args.stop:.6g} s is not inside the record "
                               f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    count = np.count_nonzero((time >= args.start) & (time <= args.stop))
    if count < MIN_POINTS:
        raise MeasurementError(f"{args.data}: {count} points in the window, at least {MIN_POINTS} needed")

    # average each current
    averages = {name: window_average(time, values, args.start, args.stop) for name, values in currents.items()}
    for name, average in averages.items():
        wrdata.note(f"{name}: {average * 1e9:+.4f} nA")
    idd = abs(averages["i_vdd"]) * 1e6
    pin = max(abs(averages[name]) for name in PINS) * 1e9
    wrdata.report([("idd_off_ua", idd), ("pin_off_na", pin)])

    # check the limits
    failures = []
    if idd > args.idd_max_ua:
        failures.append(f"i_vdd {idd:.4g} uA exceeds {args.idd_max_ua:g} uA")
    for name in PINS:
        leakage = abs(averages[name]) * 1e9
        if leakage > args.pin_max_na:
            failures.append(f"{name} {leakage:.4g} nA exceeds {args.pin_max_na:g} nA")
    if failures:
        raise MeasurementError(", ".join(failures))


if __name__ == "__main__":
    wrdata.run(main)
