#!/usr/bin/env python3
"""Fitted model over the whole supply and temperature range"""

import argparse
import pathlib
import re
import sys

import numpy as np

import model_fit
import wrdata
from model_fit import OUTPUTS, WINDOW_HEADROOM, WINDOW_LOW
from wrdata import MeasurementError

SUPPLIES = [round(2.7 + 0.1 * index, 2) for index in range(10)]
TEMPS = [-40.0 + 15.0 * index for index in range(12)]
REFERENCE = 20e-6
LIMIT_PCT = 0.05

DECK = """GUIDOR model map at {corner}
.include {card}
.options reltol=1e-7 abstol=1e-15 vntol=1e-10

Vdd vdd 0 3.3
Een en 0 vdd 0 1
Iref 0 iref {reference:g}

* give every output the same voltage from its own rail, through an ammeter
Vdrop drop 0 0
Esrc src_load 0 vdd drop 1
Vm_isrc20 isrc20 src_load 0
{sunk}

Ndut vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 guidor_fit

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

SWEEP = """alter Vdd dc = {supply:g}
option temp = {temp:g}
dc Vdrop 0 {supply:g} 0.01
let v_iref = v(iref)
{columns}
wrdata {data} v_iref {vectors}"""

COLUMNS = "\n".join(["let drop_isrc20 = v(vdd) - v(isrc20)"] + [f"let drop_{output} = v({output})" for output, _ in OUTPUTS[1:]]
                    + [f"let i_{output} = i(vm_{output})" for output, _ in OUTPUTS])
VECTORS = " ".join(f"drop_{output} i_{output}" for output, _ in OUTPUTS)


def data_name(corner, supply, temp):
    return f"map_{corner}_{supply:g}v_{temp:g}c.dat".replace("-", "m")


def run_corner(folder, corner, card, osdi):
    sunk = "\n".join(f"E{output} {output}_load 0 drop 0 1\nVm_{output} {output}_load {output} 0" for output, _ in OUTPUTS[1:])
    sweeps = "\n".join(SWEEP.format(supply=supply, temp=temp, columns=COLUMNS, vectors=VECTORS,
                                    data=data_name(corner, supply, temp)) for supply in SUPPLIES for temp in TEMPS)
    text = DECK.format(corner=corner, card=pathlib.Path(card).resolve(), reference=REFERENCE, sunk=sunk,
                       osdi=pathlib.Path(osdi).resolve(), sweeps=sweeps)
    wrdata.simulate(folder, f"map_{corner}", text)


def measure(folder, corner, supply, temp):
    """Worst window error, edges and IREF pin voltage of one condition."""
    table = wrdata.read(folder / data_name(corner, supply, temp), min_rows=10)
    worst, worst_output, margin, margin_output = 0.0, "", np.inf, ""
    for output, share in OUTPUTS:
        drop = table.column(f"drop_{output}")
        error = table.column(f"i_{output}") / (share * REFERENCE) - 1
        window = (drop >= WINDOW_LOW) & (drop <= supply - WINDOW_HEADROOM)
        size = float(np.max(np.abs(error[window]))) * 100
        if size > worst:
            worst, worst_output = size, output
        low, high = model_fit.edges(drop, error, supply)
        for gap in ([] if low is None else [WINDOW_LOW - low]) + ([] if high is None else [high - supply + WINDOW_HEADROOM]):
            if gap * 1e3 < margin:
                margin, margin_output = gap * 1e3, output
    return float(np.median(table.column("v_iref"))), worst, worst_output, margin, margin_output


def main(argv):
    parser = argparse.ArgumentParser(description="Run the fitted model over the supply and temperature range.")
    parser.add_argument("cards", nargs="+", metavar="CORNER=CARD", help="a corner and the model card fitted there")
    parser.add_argument("--osdi", default="build/model/guidor.osdi", help="the compiled model")
    parser.add_argument("--dir", default="build/model/map", help="folder for the decks and their results")
    args = parser.parse_args(argv)
    sys.stdout.reconfigure(line_buffering=True)
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if not pathlib.Path(args.osdi).is_file():
        raise MeasurementError(f"there is no compiled model {args.osdi} (make model)")

    # print the table head
    print("## model map: every figure below is the Verilog-A model's, from ngspice at the fitted parameters")
    print(f"## outputs swept from their own rail to the other, {REFERENCE * 1e6:g} uA into IREF, EN at VDD")
    print(f"{'corner':<7}{'vdd_v':>7}{'temp_c':>8}{'model_iref_v':>14}{'model_err_pct':>15}  {'at':<9}"
          f"{'model_margin_mv':>16}  {'at':<9}status")

    failed = []
    for entry in args.cards:
        corner, _, card = entry.partition("=")
        if not re.fullmatch(r"\w+", corner) or not card:
            raise MeasurementError(f"{entry!r} is not CORNER=CARD")
        try:
            model_fit.read_card(card)
            wrdata.note(f"model at {corner}, {len(SUPPLIES)} supplies and {len(TEMPS)} temperatures")
            run_corner(folder, corner, card, args.osdi)
        except MeasurementError as error:
            print(f"{corner:<7} FAIL {error}")
            failed.append(corner)
            continue

        # tabulate every condition, failures too
        worst, narrowest = (0.0, ""), (np.inf, "")
        for supply in SUPPLIES:
            for temp in TEMPS:
                volts, error, error_output, margin, margin_output = measure(folder, corner, supply, temp)
                status = "met" if error <= LIMIT_PCT and margin >= 0 else "fails"
                print(f"{corner:<7}{supply:>7.2f}{temp:>8.0f}{volts:>14.4f}{error:>15.6f}  {error_output:<9}"
                      f"{margin:>16.1f}  {margin_output:<9}{status}")
                where = f"{supply:g} V, {temp:g} C, {{}}"
                if error > worst[0]:
                    worst = (error, where.format(error_output))
                if margin < narrowest[0]:
                    narrowest = (margin, where.format(margin_output))
        print(f"## {corner}: model's worst window error {worst[0]:.6f} % ({worst[1]}), "
              f"model's smallest edge margin {narrowest[0]:.1f} mV ({narrowest[1]})")
    if failed:
        raise MeasurementError(f"the model did not run at {', '.join(failed)}")


if __name__ == "__main__":
    wrdata.run(main)
