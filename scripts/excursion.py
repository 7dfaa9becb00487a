#!/usr/bin/env python3
"""Worst output excursion"""

import argparse

import numpy as np

import wrdata
from wrdata import MeasurementError


def main(argv):
    parser = argparse.ArgumentParser(description="Largest deviation of the judged outputs from their final values in a window.")
    parser.add_argument("--data", required=True, help="wrdata transient table with time and the outputs")
    parser.add_argument("--columns", required=True, help="comma-separated outputs to judge")
    parser.add_argument("--final", required=True, help="one-row wrdata table of each output's expected final value")
    parser.add_argument("--from", dest="start", type=float, required=True, help="start of the window, seconds")
    parser.add_argument("--to", dest="stop", type=float, required=True, help="end of the window, seconds")
    parser.add_argument("--name", default="excursion_pct", help="name of the printed figure")
    args = parser.parse_args(argv)
    if not args.stop > args.start:
        raise MeasurementError(f"window {args.start:g} s to {args.stop:g} s is empty")

    names = [name.strip() for name in args.columns.split(",") if name.strip()]
    if not names:
        raise MeasurementError("no columns to judge")
    table = wrdata.read(args.data, min_rows=3)
    finals = wrdata.read(args.final).columns(names)
    data = table.columns(names)

    # keep the samples inside the window
    time = table.scale
    inside = (time >= args.start) & (time <= args.stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"{args.data}: fewer than 3 samples from {args.start:g} s to {args.stop:g} s")

    worst = 0.0
    for name in names:
        final = float(finals[name][0])
        if final == 0:
            raise MeasurementError(f"{args.final}: final {name} is zero, so its relative excursion is undefined")
        deviation = float(np.max(np.abs(data[name][inside] / final - 1)) * 100)
        wrdata.note(f"{name}: largest excursion {deviation:.4f} %")
        worst = max(worst, deviation)
    wrdata.report([(args.name, worst)])


if __name__ == "__main__":
    wrdata.run(main)
