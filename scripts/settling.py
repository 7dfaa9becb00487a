#!/usr/bin/env python3
"""Output settling time"""

import argparse

import numpy as np

import wrdata
from wrdata import MeasurementError

MIN_POINTS = 3


def rising_crossing(time, values, level, name):
    below = values < level
    if not below[0]:
        raise MeasurementError(f"{name} is already at {level:g} or above at {time[0]:.6g} s, so no rising edge is found")
    crossings = np.nonzero(below[:-1] & ~below[1:])[0]
    if crossings.size == 0:
        raise MeasurementError(f"{name} never reaches {level:g} (highest {values.max():.6g})")
    index = crossings[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def settling_instant(time, values, final, band, name):
    tolerance = abs(final) * band
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        deviation = 100 * (values[-1] / final - 1)
        raise MeasurementError(f"{name} ends at {values[-1]:.6g}, {deviation:+.4f} % from its final {final:.6g}, "
                               f"outside the {100 * band:g} % band")
    if not outside.any():
        return None

    # interpolate the last entry into the band
    index = np.nonzero(outside)[0][-1]
    edge = final + tolerance if values[index] > final else final - tolerance
    fraction = (edge - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def main(argv):
    parser = argparse.ArgumentParser(description="Worst settling time of the judged outputs into a band around their final values.")
    parser.add_argument("--data", required=True, help="wrdata transient table with time and the outputs")
    parser.add_argument("--columns", required=True, help="comma-separated outputs to judge")
    parser.add_argument("--final", required=True, help="one-row wrdata table of each output's expected final value")
    parser.add_argument("--band-pct", type=float, required=True, help="half-width of the band, percent of final")
    start = parser.add_mutually_exclusive_group(required=True)
    start.add_argument("--start-column", help="column whose first rising crossing of --start-level starts the clock")
    start.add_argument("--start-time", type=float, help="start of the clock, seconds")
    parser.add_argument("--start-level", type=float, help="level for --start-column")
    parser.add_argument("--after", type=float, help="ignore the record before this time, seconds")
    parser.add_argument("--name", default="settle_us", help="name of the printed figure, or comma-separated names for one value")
    args = parser.parse_args(argv)
    if args.start_column is not None and args.start_level is None:
        parser.error("--start-column needs --start-level")
    if args.start_column is None and args.start_level is not None:
        parser.error("--start-level needs --start-column")
    if not args.band_pct > 0:
        parser.error("--band-pct must be positive")
    columns = [name.strip() for name in args.columns.split(",") if name.strip()]
    if not columns:
        parser.error("--columns names no output")

    # read the record
    table = wrdata.read(args.data)
    time = table.column("time")
    outputs = table.columns(columns)
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{args.data}: time goes backwards")
    kept = np.ones(len(time), dtype=bool) if args.after is None else time >= args.after
    if np.count_nonzero(kept) < MIN_POINTS:
        raise MeasurementError(f"{args.data}: {np.count_nonzero(kept)} points kept, at least {MIN_POINTS} needed")
    time = time[kept]

    # read the final values
    final_table = wrdata.read(args.final)
    if len(final_table) != 1:
        raise MeasurementError(f"{args.final}: {len(final_table)} rows, exactly one expected")
    finals = {name: float(final_table.column(name)[0]) for name in columns}
    for name, final in finals.items():
        if final == 0:
            raise MeasurementError(f"{args.final}: final value of {name} is zero, so a relative band is undefined")

    # find the start
    if args.start_column is not None:
        start_time = rising_crossing(time, table.column(args.start_column)[kept], args.start_level, args.start_column)
    else:
        start_time = args.start_time
        if start_time > time[-1]:
            raise MeasurementError(f"start {start_time:.6g} s is after the end of the record at {time[-1]:.6g} s")
    wrdata.note(f"start at {start_time * 1e6:.4f} us")

    # judge each output
    band = args.band_pct / 100
    worst = 0.0
    for name in columns:
        instant = settling_instant(time, outputs[name][kept], finals[name], band, name)
        if instant is None:
            wrdata.note(f"{name}: inside the band over the whole record")
            continue
        delay = (instant - start_time) * 1e6
        wrdata.note(f"{name}: settled at {instant * 1e6:.4f} us, {delay:.4f} us after the start")
        worst = max(worst, delay)

    wrdata.report([(name, worst) for name in args.name.split(",")])


if __name__ == "__main__":
    wrdata.run(main)
