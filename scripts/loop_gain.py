#!/usr/bin/env python3
"""Loop phase margin"""

import argparse
import pathlib

import numpy as np

import wrdata
from wrdata import MeasurementError

MIN_POINTS = 3


def measure(path):
    table = wrdata.read(path)
    data = table.columns(["frequency", "t_re", "t_im"])
    frequency = data["frequency"]
    if len(table) < MIN_POINTS:
        raise MeasurementError(f"{path}: {len(table)} points, at least {MIN_POINTS} needed")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency must be positive and strictly rising")

    # unwrap the phase
    return_ratio = data["t_re"] + 1j * data["t_im"]
    magnitude = np.abs(return_ratio)
    if np.any(magnitude == 0):
        raise MeasurementError(f"{path}: T is zero at {frequency[np.argmax(magnitude == 0)]:.6g} Hz, so its phase is undefined")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(return_ratio)))

    # check the low-frequency end
    if magnitude[0] <= 1:
        raise MeasurementError(f"{path}: |T| is {magnitude[0]:.6g} at the lowest frequency, so the loop has no gain")
    if abs(phase[0]) > 90:
        raise MeasurementError(f"{path}: phase of T is {phase[0]:.1f} deg at the lowest frequency, so the feedback is positive")

    # find the unity-gain crossing
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"{path}: |T| stays above 1 up to {frequency[-1]:.6g} Hz")
    upper = below[0]
    lower = upper - 1

    # Interpolate the gain in dB against log frequency, which is exact on a single-pole slope.
    log_frequency = np.log10(frequency)
    fraction = gain_db[lower] / (gain_db[lower] - gain_db[upper])
    ugf = 10 ** (log_frequency[lower] + fraction * (log_frequency[upper] - log_frequency[lower]))
    phase_at_ugf = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180 + phase_at_ugf, ugf, gain_db[0]


def main(argv):
    parser = argparse.ArgumentParser(description="Phase margin, unity-gain frequency and DC gain of each loop's return ratio.")
    parser.add_argument("--dir", required=True, type=pathlib.Path, help="folder of the loop tables")
    parser.add_argument("--loops", required=True, help="comma-separated loops, each with a table at every position")
    parser.add_argument("--positions", required=True, help="comma-separated bench positions of every loop")
    args = parser.parse_args(argv)

    # name every table that the bench must have written
    files = [args.dir / f"loop_{loop}_{position}.dat" for loop in args.loops.split(",")
             for position in args.positions.split(",")]
    missing = [path.name for path in files if not path.is_file()]
    if missing:
        raise MeasurementError(f"{args.dir}: no table {', '.join(missing)}")

    figures = []
    for path in files:
        margin, ugf, dc_gain = measure(path)
        wrdata.note(f"{path}: pm {margin:.2f} deg at {ugf:.6g} Hz, dc gain {dc_gain:.2f} dB")
        figures += [("pm_deg", margin), ("ugf_hz", ugf), ("dc_gain_db", dc_gain)]
    wrdata.report(figures)


if __name__ == "__main__":
    wrdata.run(main)
