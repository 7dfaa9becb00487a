#!/usr/bin/env python3
"""Output dropout"""

import argparse

import numpy as np

import wrdata
from wrdata import MeasurementError

MIN_POINTS = 3


def main(argv):
    parser = argparse.ArgumentParser(description="Time that each output spends below a share of its final value "
                                                 "after an event.")
    parser.add_argument("--data", required=True, help="wrdata transient table with time and the outputs")
    parser.add_argument("--final", required=True, help="one-row wrdata table of each output's final value")
    parser.add_argument("--columns", required=True, help="comma-separated outputs")
    parser.add_argument("--after", type=float, required=True, help="time of the event, seconds")
    parser.add_argument("--share", type=float, default=0.5, help="share of the final value, default 0.5")
    parser.add_argument("--name", default="dropout", help="prefix of the printed figures, ns")
    args = parser.parse_args(argv)

    table = wrdata.read(args.data, min_rows=MIN_POINTS)
    finals = wrdata.read(args.final)
    time = table.column("time")
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{args.data}: time goes backwards")
    if not time[0] <= args.after < time[-1]:
        raise MeasurementError(f"event at {args.after:.6g} s is not inside the record")
    columns = [column.strip() for column in args.columns.split(",") if column.strip()]
    if not columns:
        raise MeasurementError("no output named")

    # sum the time steps during which the output stays below its share, from the event on
    after = time >= args.after
    steps = np.diff(time[after])
    figures = []
    for column in columns:
        final = float(finals.column(column)[0])
        if final == 0:
            raise MeasurementError(f"{column} has a final value of zero")
        current = table.column(column)[after]
        low = (current[:-1] / final < args.share) & (current[1:] / final < args.share)
        dropout_ns = float(np.sum(steps[low])) * 1e9
        wrdata.note(f"{column}: {dropout_ns:.4g} ns below {args.share:g} of its final value")
        figures.append((f"{args.name}_{column.removeprefix('i_')}_ns", dropout_ns))
    figures.insert(0, (f"{args.name}_max_ns", max(value for _, value in figures)))
    wrdata.report(figures)


if __name__ == "__main__":
    wrdata.run(main)
