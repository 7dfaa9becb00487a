#!/usr/bin/env python3
"""Baseline mend factor"""

import argparse

import ratio_error
import wrdata
from wrdata import MeasurementError


def worst_error(paths):
    worst = 0.0
    for path in paths:
        errors, _ = ratio_error.measure(path)
        worst = max(worst, max(errors.values()))
        wrdata.note(f"{path}: worst ratio error {max(errors.values()):.5f} %")
    return worst


def main(argv):
    parser = argparse.ArgumentParser(description="Worst ratio error of the baseline over that of GUIDOR, same sweeps.")
    parser.add_argument("--guidor", nargs="+", required=True, help="wrdata tables of GUIDOR's sweeps")
    parser.add_argument("--baseline", nargs="+", required=True, help="wrdata tables of the baseline's sweeps")
    args = parser.parse_args(argv)
    if len(args.guidor) != len(args.baseline):
        raise MeasurementError(f"{len(args.guidor)} GUIDOR sweeps against {len(args.baseline)} baseline sweeps")

    guidor = worst_error(args.guidor)
    baseline = worst_error(args.baseline)
    if guidor <= 0:
        raise MeasurementError("GUIDOR's worst ratio error is zero, so the mend factor is undefined")
    wrdata.report([
        ("mend_factor", baseline / guidor),
        ("guidor_err_max_pct", guidor),
        ("baseline_err_max_pct", baseline),
    ])


if __name__ == "__main__":
    wrdata.run(main)
