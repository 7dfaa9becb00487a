#!/usr/bin/env python3
"""Output ratio error"""

import argparse
import os

import numpy as np

import wrdata
from wrdata import MeasurementError

# output, ratio to IREF, bench voltage column
OUTPUTS = [
    ("isrc20", 1.0, "v_src"),
    ("isnk20", 1.0, "v_snk"),
    ("isnk10", 0.5, "v_snk"),
    ("isnk5", 0.25, "v_snk"),
    ("isnk2p5", 0.125, "v_snk"),
]
MIN_POINTS = 3

# compliance window of each bench voltage against VDD: lowest, and highest less VDD
WINDOWS = {"v_src": (0.4, -1.4), "v_snk": (1.4, -0.4)}


def check_sweep(path, data, count, points, vdd, voltages):
    """Fail unless the sweep has every point and each bench voltage covers its whole window."""
    if points is not None and count != points:
        raise MeasurementError(f"{path}: {count} points, the sweep has {points}")
    if vdd is None:
        return
    for name in voltages:
        low, high = WINDOWS[name][0], vdd + WINDOWS[name][1]
        voltage = data[name]
        if voltage.min() > low + 1e-9 or voltage.max() < high - 1e-9:
            raise MeasurementError(f"{path}: {name} runs from {voltage.min():.4g} V to {voltage.max():.4g} V, "
                                   f"short of its window of {low:.4g} V to {high:.4g} V")


def measure(path, outputs=OUTPUTS, reference_name="i_iref", points=None, vdd=None):
    table = wrdata.read(path)
    voltages = sorted({voltage_name for _, _, voltage_name in outputs})
    names = [reference_name] + ["i_" + output for output, _, _ in outputs] + voltages
    data = table.columns(names)
    if len(table) < MIN_POINTS:
        raise MeasurementError(f"{path}: {len(table)} points, at least {MIN_POINTS} needed")
    check_sweep(path, data, len(table), points, vdd, voltages)

    # check the reference
    reference = data[reference_name]
    if np.any(reference <= 0):
        index = int(np.argmax(reference <= 0))
        raise MeasurementError(f"{path}: {reference_name} is {reference[index]:.6g} A at point {index + 1}, "
                               "so no ratio is defined")

    errors = {}
    changes = {}
    for output, ratio, voltage_name in outputs:
        current = data["i_" + output]
        voltage = data[voltage_name]

        # take the worst absolute ratio error
        errors[output] = float(np.max(np.abs(100 * (current / (ratio * reference) - 1))))

        # scale the current change by its own window
        span = float(voltage.max() - voltage.min())
        if span <= 0:
            raise MeasurementError(f"{path}: {voltage_name} does not move, so {output} has no current change per volt")
        mean = float(current.mean())
        if mean <= 0:
            raise MeasurementError(f"{path}: mean of i_{output} is {mean:.6g} A, so its current change is undefined")
        changes[output] = float((current.max() - current.min()) / mean * 100 / span)

    return errors, changes


def main(argv):
    parser = argparse.ArgumentParser(description="Ratio error and current change of every output from DC sweeps.")
    parser.add_argument("files", nargs="+", help="wrdata tables of the ratio sweeps")
    parser.add_argument("--outputs", help="comma-separated outputs of one block (default: every output)")
    parser.add_argument("--reference", default="i_iref", help="column of the current that the ratios refer to")
    parser.add_argument("--points", type=int, required=True, help="points that every sweep must hold")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply, for the windows that the bench voltages must cover (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    if args.vdd is None:
        raise MeasurementError("no supply given (--vdd or SIGNOFF_VDD), so the windows cannot be checked")
    wrdata.note(f"windows at VDD = {args.vdd:g} V, {args.points} points a sweep")

    outputs = OUTPUTS
    if args.outputs:
        known = {entry[0]: entry for entry in OUTPUTS}
        chosen = args.outputs.split(",")
        unknown = [output for output in chosen if output not in known]
        if unknown:
            raise MeasurementError(f"unknown output {', '.join(unknown)} (known: {', '.join(known)})")
        outputs = [known[output] for output in chosen]

    worst_error = {output: 0.0 for output, _, _ in outputs}
    worst_change = 0.0
    for path in args.files:
        errors, changes = measure(path, outputs, args.reference, args.points, args.vdd)
        for output in worst_error:
            worst_error[output] = max(worst_error[output], errors[output])
        worst_change = max(worst_change, max(changes.values()))

        # log the file's worst
        error_output = max(errors, key=errors.get)
        change_output = max(changes, key=changes.get)
        wrdata.note(f"{path}: worst error {errors[error_output]:.5f} % on {error_output}, "
                    f"worst change {changes[change_output]:.5f} %/V on {change_output}")

    figures = [("err_max_pct", max(worst_error.values()))]
    if "isnk2p5" in worst_error:
        figures.append(("err_2p5_pct", worst_error["isnk2p5"]))
    figures.append(("dI_pct_per_v", worst_change))
    figures += [(f"err_{output}_pct", worst_error[output]) for output in worst_error]
    wrdata.report(figures)


if __name__ == "__main__":
    wrdata.run(main)
