#!/usr/bin/env python3
"""Sunk pin through its opening"""

import argparse
import pathlib

import numpy as np

import wrdata
from wrdata import MeasurementError

MIN_POINTS = 50

# Every analysis starts from ngspice's own operating point, which takes one dynamic gmin stepping in
# every testbench of this design. A failed stepping or a transient fallback fails the run, and every
# further dynamic gmin stepping is a sweep point that could not follow its neighbour, counted apart.
FAILURES = ("stepping failed", "transient op", "timestep too small", "singular matrix")
STEPPING = "starting dynamic gmin stepping"
OTHER_STEPPING = ("starting true gmin stepping", "starting source stepping")


def check_log(path, analyses=1):
    """Fail on a transient fallback or a failed stepping, and count the steppings past each analysis's first point."""
    try:
        lines = pathlib.Path(path).read_text(errors="replace").lower().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read the simulator log {path}: {error.strerror}") from None
    if not any("no. of data rows" in line for line in lines):
        raise MeasurementError(f"{path}: the log holds no finished analysis")
    for line in lines:
        for failure in FAILURES:
            if failure in line:
                raise MeasurementError(f"{path}: '{line.strip()}'")
        for other in OTHER_STEPPING:
            if other in line:
                raise MeasurementError(f"{path}: '{line.strip()}'")
    steppings = sum(STEPPING in line for line in lines)
    extra = max(0, steppings - analyses)
    if extra:
        wrdata.note(f"{path}: {extra} sweep points took dynamic gmin stepping")
    return extra


def copy_current(data):
    """The loop's copy, from the mirror drain's current."""
    copy = float(np.median(np.abs(data["i_md"])))
    if copy <= 0:
        raise MeasurementError("the mirror drain carries no current")
    return copy


def hysteresis(path):
    """Largest difference between the pin currents swept down and swept up, at the same bench voltage."""
    table = wrdata.read(path)
    if len(table) < MIN_POINTS:
        raise MeasurementError(f"{path}: {len(table)} points, at least {MIN_POINTS} needed")
    data = table.columns(["v_bench", "v_pin", "v_vgn", "v_md", "i_pin", "i_md"])
    bench = data["v_bench"]

    # split the sweep where the bench voltage turns
    turn = int(np.argmin(bench))
    if turn < 10 or turn > len(bench) - 10 or bench[0] - bench[turn] < 1.0:
        raise MeasurementError(f"{path}: the bench voltage does not fall by 1 V and rise again")
    down_v, down_i = bench[:turn + 1], data["i_pin"][:turn + 1]
    up_v, up_i = bench[turn:], data["i_pin"][turn:]
    if np.any(np.diff(down_v) >= 0) or np.any(np.diff(up_v) <= 0):
        raise MeasurementError(f"{path}: the bench voltage is not monotonic in each direction")

    # compare both directions where they overlap
    low, high = max(down_v.min(), up_v.min()), min(down_v.max(), up_v.max())
    grid = down_v[(down_v >= low) & (down_v <= high)]
    difference = np.abs(np.interp(grid, down_v[::-1], down_i[::-1]) - np.interp(grid, up_v, up_i))
    index = int(np.argmax(difference))
    copy = copy_current(data)
    sourced = float(max(0.0, -data["i_pin"].min()))
    offset = float(np.max(np.abs(data["v_md"] - data["v_vgn"])))
    wrdata.note(f"{path}: copy {copy * 1e6:.4g} uA, largest difference {difference[index] * 1e9:.4g} nA "
                f"at {grid[index]:.3f} V, mirror drain within {offset * 1e3:.4g} mV of VGN")
    return difference[index] / copy * 100, sourced, offset


def catch(path):
    """Largest current into the mirror drain that does not come from the pin, as a share of the copy."""
    table = wrdata.read(path)
    if len(table) < 10:
        raise MeasurementError(f"{path}: {len(table)} points, at least 10 needed")
    data = table.columns(["v_bench", "v_pin", "i_pin", "i_md"])
    if data["v_pin"].min() < 1.39 or data["v_pin"].max() > 1.71:
        raise MeasurementError(f"{path}: the pin leaves the window's bottom 0.3 V "
                               f"({data['v_pin'].min():.3f} V to {data['v_pin'].max():.3f} V)")
    copy = copy_current(data)
    leak = np.abs(data["i_md"] - data["i_pin"])
    index = int(np.argmax(leak))
    wrdata.note(f"{path}: copy {copy * 1e6:.4g} uA, catch {leak[index] * 1e12:.4g} pA at pin {data['v_pin'][index]:.3f} V")
    return leak[index] / copy * 100


def main(argv):
    parser = argparse.ArgumentParser(description="Hysteresis of a sunk pin's current through its opening, or "
                                                 "the catch's current at the window's bottom.")
    parser.add_argument("data", help="wrdata table of the testbench")
    parser.add_argument("--log", required=True, help="the simulator's log of the same run")
    parser.add_argument("--mode", type=int, choices=(0, 1), required=True,
                        help="0: the opening swept down and up; 1: the window's bottom")
    args = parser.parse_args(argv)

    extra = check_log(args.log)
    if args.mode == 0:
        share, sourced, offset = hysteresis(args.data)
        wrdata.report([("opening_hysteresis_pct", share), ("opening_sourced_na", sourced * 1e9),
                       ("opening_md_offset_mv", offset * 1e3), ("opening_stepped_points", extra)])
    else:
        wrdata.report([("catch_pct", catch(args.data)), ("catch_stepped_points", extra)])


if __name__ == "__main__":
    wrdata.run(main)
