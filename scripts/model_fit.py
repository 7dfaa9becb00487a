#!/usr/bin/env python3
"""Verilog-A model fit against the transistors"""

import argparse
import os
import pathlib
import re

import numpy as np

import ratio_error
import wrdata
from wrdata import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUTS = [(output, ratio) for output, ratio, _ in ratio_error.OUTPUTS]

# Every window runs from 1.4 V to VDD - 0.4 V across its output, measured from the output's own rail.
WINDOW_LOW = 1.4
WINDOW_HEADROOM = 0.4
EDGE_ERROR = 5e-4
SUPPLY_NOMINAL = 3.3
TEMP_NOMINAL = 27.0
RAIL_SMOOTHING = 1e-3
KELVIN = 273.15
BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19

# supply (V) and temperature (C) of each simulated condition
FIT_CONDITIONS = [(2.7, -40.0), (2.7, 27.0), (2.7, 125.0), (3.6, -40.0), (3.6, 27.0), (3.6, 125.0)]
HELD_OUT_CONDITIONS = [(2.7, 75.0), (3.6, 75.0), (3.15, 0.0)]
STEP = 0.01
REFERENCE_SWEEP = (4e-6, 40e-6, 2e-6)
ITERATIONS = 60

# fit floors of the shape parameters
KNEE_FLOOR = 1e-3
POWER_FLOOR = 1.0

DECK = """GUIDOR model fit, {what} at {supply:g} V and {temp:g} C
.include {header}
.temp {temp:g}
{circuit}
.include {root}/benches/fixture.sp
.options method=gear reltol=1e-4 abstol=1e-14 gmin=1e-15

Vdd vdd 0 {supply:g}
Ven en_drv 0 {supply:g}
Vsw sw 0 {supply:g}
Vswb swb 0 0

* give every output the same voltage from its own rail
Vdrop vb_snk 0 0
Esrc vb_src 0 vdd vb_snk 1
Esnk10 vb_isnk10 0 vb_snk 0 1

{dut} vdd 0 en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 {top}
xfix vdd en_drv en iref isrc20 isnk20 isnk10 isnk5 isnk2p5 vb_src vb_snk vb_isnk10 sw swb vdd 0 0 tb_fixture

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(iref) v(isrc20) v(isnk20) v(isnk10) v(isnk5) v(isnk2p5) i(v.xfix.vm_iref) i(v.xfix.vm_isrc20) i(v.xfix.vm_isnk20) i(v.xfix.vm_isnk10) i(v.xfix.vm_isnk5) i(v.xfix.vm_isnk2p5)

* Sweep every output from mid-window to its own rail and then to the other rail, because a sweep that
* starts with every pin at its rail may find no operating point.
dc Vdrop {start:g} 0 -{step:g}
{columns}
wrdata {name}_sweep_low.dat v_iref i_iref {vectors}
dc Vdrop {start:g} {supply:g} {step:g}
{columns}
wrdata {name}_sweep_high.dat v_iref i_iref {vectors}

* sweep the reference with every output mid-window
alter Vdrop dc = {middle:g}
dc i.xfix.iref {reference_sweep}
{columns}
wrdata {name}_reference.dat v_iref i_iref
.endc
.end
"""

COLUMNS = "\n".join(["let v_iref = v(iref)", "let i_iref = i(v.xfix.vm_iref)", "let drop_isrc20 = v(vdd) - v(isrc20)"]
                    + [f"let drop_{output} = v({output})" for output, _ in OUTPUTS[1:]]
                    + [f"let i_{output} = i(v.xfix.vm_{output})" for output, _ in OUTPUTS])
VECTORS = " ".join(f"drop_{output} i_{output}" for output, _ in OUTPUTS)


def softplus(x):
    x = np.asarray(x, dtype=float)
    clipped = np.clip(x, -700, 30)
    return np.where(x > 30, x, np.where(x < -30, np.exp(clipped), np.log1p(np.exp(clipped))))


# reference diode

def reference_terms(temp, parameters):
    """Threshold, specific current and the voltage scale of the exponent at a temperature."""
    kelvin = np.asarray(temp, dtype=float) + KELVIN
    threshold = parameters["reference_threshold"] + parameters["reference_threshold_tc"] * (kelvin - KELVIN - TEMP_NOMINAL)
    ratio = kelvin / (TEMP_NOMINAL + KELVIN)
    specific = parameters["reference_specific_current"] * ratio ** parameters["reference_specific_current_exponent"]
    return threshold, specific, 2 * parameters["reference_slope_factor"] * BOLTZMANN_OVER_CHARGE * kelvin


def reference_current(volts, temp, parameters):
    threshold, specific, scale = reference_terms(temp, parameters)
    return specific * softplus((volts - threshold) / scale) ** 2


def reference_voltage(current, temp, parameters):
    threshold, specific, scale = reference_terms(temp, parameters)
    root = np.sqrt(current / specific)
    return threshold + scale * (root + np.log(-np.expm1(-root)))


def reference_parameters(vector):
    threshold, threshold_tc, log_current, exponent, slope = vector
    return {"reference_threshold": threshold, "reference_threshold_tc": threshold_tc,
            "reference_specific_current": float(np.exp(log_current)), "reference_specific_current_exponent": exponent,
            "reference_slope_factor": 1 + slope * slope}


def fit_reference(current, volts, temp):
    """Threshold, its temperature coefficient, specific current, its exponent and slope factor of MNR."""
    current, volts, temp = (np.asarray(values, dtype=float) for values in (current, volts, temp))
    if current.size < 5 or np.any(current <= 0):
        raise MeasurementError(f"the reference sweep has {current.size} points or a pin current of 0 A or less")
    start = np.array([float(np.min(volts)) - 0.2, -1e-3, np.log(float(np.median(current))), -0.5, 0.55])

    def residuals(vector):
        return reference_voltage(current, temp, reference_parameters(vector)) - volts

    vector = levenberg_marquardt(residuals, start)
    return reference_parameters(vector), float(np.max(np.abs(residuals(vector))))


# ratio error inside the window

def window_basis(drop, supply, temp):
    drop, supply, temp = np.broadcast_arrays(*(np.asarray(values, dtype=float) for values in (drop, supply, temp)))
    supply_rise = supply - SUPPLY_NOMINAL
    temp_rise = temp - TEMP_NOMINAL
    return np.column_stack([np.ones(drop.size), drop - 0.5 * (supply + 1.0), supply_rise, temp_rise, supply_rise * temp_rise])


WINDOW_TERMS = ["error", "error_per_volt", "error_per_supply", "error_per_kelvin", "error_supply_kelvin"]


def window_error(drop, supply, temp, terms):
    return window_basis(drop, supply, temp) @ np.array([terms[name] for name in WINDOW_TERMS])


def fit_window_error(drop, supply, temp, error):
    basis = window_basis(drop, supply, temp)
    if basis.shape[0] < 2 * basis.shape[1]:
        raise MeasurementError(f"{basis.shape[0]} points inside the windows, at least {2 * basis.shape[1]} needed")
    coefficients = np.linalg.lstsq(basis, np.asarray(error, dtype=float), rcond=None)[0]
    return dict(zip(WINDOW_TERMS, map(float, coefficients)))


# compliance edge

def fall_off(drop, edge_drop, knee, slope, curvature, width, power):
    """Share of the current left as the output nears its own rail, as the model computes it."""
    edge_deficit = -np.log(1 - EDGE_ERROR)
    edge_depth = 2 * edge_deficit / (slope + np.sqrt(slope * slope + 4 * curvature * edge_deficit))
    onset = edge_drop + edge_depth + knee * np.log(-np.expm1(-edge_depth / knee))
    depth = knee * softplus((onset - drop) / knee)
    rail_distance = RAIL_SMOOTHING * softplus(np.asarray(drop) / RAIL_SMOOTHING)
    return np.exp(-(slope + curvature * depth) * depth) * -np.expm1(-(rail_distance / width) ** power)


EDGE_TERMS = ["edge_offset", "edge_per_supply", "edge_per_kelvin", "edge_per_kelvin2"]
SHAPE_TERMS = ["knee", "slope", "slope_per_kelvin", "curvature", "floor_width", "floor_width_tc", "floor_power"]


def edge_basis(supply, temp):
    supply, temp = np.broadcast_arrays(np.asarray(supply, dtype=float), np.asarray(temp, dtype=float))
    temp_rise = temp - TEMP_NOMINAL
    return np.column_stack([np.ones(supply.size), supply - SUPPLY_NOMINAL, temp_rise, temp_rise * temp_rise])


def edge_drop(reference_volts, supply, temp, terms):
    return reference_volts + edge_basis(supply, temp) @ np.array([terms[name] for name in EDGE_TERMS])


def fit_edge_position(edges, reference_volts, supply, temp):
    """Edge against the reference pin voltage, supply and temperature."""
    basis = edge_basis(supply, temp)
    offsets = np.asarray(edges, dtype=float) - np.asarray(reference_volts, dtype=float)
    if offsets.size < basis.shape[1] + 1:
        raise MeasurementError(f"{offsets.size} edges, at least {basis.shape[1] + 1} needed to place them")
    coefficients = np.linalg.lstsq(basis, offsets, rcond=None)[0]
    terms = dict(zip(EDGE_TERMS, map(float, coefficients)))
    return terms, float(np.max(np.abs(basis @ coefficients - offsets)))


def shape_values(terms, temp):
    temp_rise = np.asarray(temp, dtype=float) - TEMP_NOMINAL
    return (terms["knee"], terms["slope"] + terms["slope_per_kelvin"] * temp_rise, terms["curvature"],
            terms["floor_width"] * np.exp(terms["floor_width_tc"] * temp_rise), terms["floor_power"])


def shape_terms(vector):
    knee, log_slope, slope_per_kelvin, curvature, log_width, width_tc, power = vector
    return {"knee": KNEE_FLOOR + knee * knee, "slope": float(np.exp(log_slope)), "slope_per_kelvin": slope_per_kelvin,
            "curvature": curvature * curvature, "floor_width": float(np.exp(log_width)), "floor_width_tc": width_tc,
            "floor_power": POWER_FLOOR + power * power}


def shape_residuals(terms, drop, ratio, edges, temp):
    """Log misfit of the current deficit near the edge and of the current itself near the rail."""
    knee, slope, curvature, width, power = shape_values(terms, temp)
    model = fall_off(drop, edges, knee, slope, curvature, width, power)
    deficit = 1 - ratio
    near_edge = (deficit > 2e-5) & (deficit < 0.5)
    near_rail = (ratio > 0.01) & (ratio < 0.95)
    return np.concatenate([np.log(np.maximum(1 - model[near_edge], 1e-15)) - np.log(deficit[near_edge]),
                           np.log(np.maximum(model[near_rail], 1e-15)) - np.log(ratio[near_rail])])


def fit_shape(drop, ratio, edges, temp):
    """Knee, slope, curvature and rail collapse past the edge, with the edge of each point given."""
    drop, ratio, edges, temp = (np.asarray(values, dtype=float) for values in (drop, ratio, edges, temp))
    if np.count_nonzero((1 - ratio > 2e-5) & (1 - ratio < 0.5)) < len(SHAPE_TERMS):
        raise MeasurementError("too few points past the edges to fit their shape")
    start = np.array([np.sqrt(2e-3), np.log(5e-3), 0.0, np.sqrt(3e-3), np.log(0.08), 0.0, np.sqrt(0.35)])

    def residuals(vector):
        return shape_residuals(shape_terms(vector), drop, ratio, edges, temp)

    vector = levenberg_marquardt(residuals, start)
    fitted = residuals(vector)
    return shape_terms(vector), float(np.sqrt(np.mean(fitted * fitted)))


def levenberg_marquardt(residuals, start, iterations=ITERATIONS):
    """Least squares by damped Gauss-Newton steps with a forward-difference Jacobian, a fixed number of them."""
    vector = np.array(start, dtype=float)
    current = residuals(vector)
    cost = float(current @ current)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((current.size, vector.size))
        for index in range(vector.size):
            step = 1e-6 * max(1.0, abs(vector[index]))
            moved = vector.copy()
            moved[index] += step
            jacobian[:, index] = (residuals(moved) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        try:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
        except np.linalg.LinAlgError:
            damping *= 10
            continue
        trial = residuals(vector + change)
        trial_cost = float(trial @ trial)
        if np.isfinite(trial_cost) and trial_cost < cost:
            vector, current, cost = vector + change, trial, trial_cost
            damping = max(damping / 3, 1e-9)
        else:
            damping = min(damping * 4, 1e9)
    if not np.isfinite(cost):
        raise MeasurementError("the fit did not reach a finite misfit")
    return vector


def edges(drop, error, supply):
    """Drop at which the ratio error reaches EDGE_ERROR at the low and the high end, or None where it never does."""
    order = np.argsort(drop)
    drop, size = np.asarray(drop, dtype=float)[order], np.abs(np.asarray(error, dtype=float)[order])
    outside = size >= EDGE_ERROR
    middle = 0.5 * (WINDOW_LOW + supply - WINDOW_HEADROOM)

    def between(outer, inner):
        if not outside[outer] or outside[inner]:
            return float(drop[outer])
        share = (size[outer] - EDGE_ERROR) / (size[outer] - size[inner])
        return float(drop[outer] + share * (drop[inner] - drop[outer]))

    below = np.nonzero(outside & (drop <= middle))[0]
    above = np.nonzero(outside & (drop >= middle))[0]
    low = between(below[-1], min(below[-1] + 1, drop.size - 1)) if below.size else None
    high = between(above[0], max(above[0] - 1, 0)) if above.size else None
    return low, high


# simulations

class Sweep:
    """One condition's sweeps from its wrdata tables."""

    def __init__(self, folder, name, supply, temp):
        self.supply, self.temp = supply, temp
        table = wrdata.read(folder / f"{name}_sweep.dat", min_rows=10)
        data = table.columns(["v_iref", "i_iref"] + [f"{kind}_{output}" for output, _ in OUTPUTS for kind in ("drop", "i")])
        self.reference_volts = data["v_iref"]
        self.reference = data["i_iref"]
        if np.any(self.reference <= 0):
            raise MeasurementError(f"{table.path}: the IREF pin current falls to 0 A or below, so no ratio is defined")
        self.drop = {output: data[f"drop_{output}"] for output, _ in OUTPUTS}
        self.current = {output: data[f"i_{output}"] for output, _ in OUTPUTS}
        self.ratio = {output: data[f"i_{output}"] / (share * self.reference) for output, share in OUTPUTS}
        sweep = wrdata.read(folder / f"{name}_reference.dat", min_rows=5)
        self.sweep_volts, self.sweep_current = sweep.column("v_iref"), sweep.column("i_iref")

    def window(self, output):
        drop = self.drop[output]
        return (drop >= WINDOW_LOW) & (drop <= self.supply - WINDOW_HEADROOM)

    def edges(self, output):
        return edges(self.drop[output], self.ratio[output] - 1, self.supply)


def model_card(parameters, name="guidor_fit"):
    lines = [f".model {name} guidor"]
    lines += [f"+ {key}={value:.9g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def read_card(path):
    """Parameters of a model card that model_card wrote."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    pairs = re.findall(r"^\+\s*(\w+)=(\S+)\s*$", text, re.MULTILINE)
    if not text.startswith(".model ") or not pairs:
        raise MeasurementError(f"{path} is not a model card of guidor")
    try:
        return {key: float(value) for key, value in pairs}
    except ValueError:
        raise MeasurementError(f"{path} holds a parameter that is not a number") from None


def deck(what, supply, temp, header, circuit, dut, top, name):
    start, stop, step = REFERENCE_SWEEP
    middle = 0.5 * (WINDOW_LOW + supply - WINDOW_HEADROOM)
    return DECK.format(what=what, supply=supply, temp=temp, header=header, circuit=circuit, root=ROOT, dut=dut, top=top,
                       step=STEP, start=round(middle / STEP) * STEP, columns=COLUMNS, name=name, vectors=VECTORS,
                       middle=middle, reference_sweep=f"{start:g} {stop:g} {step:g}")


def join_sweeps(folder, name):
    """Write the rail-to-rail table from the two sweeps that leave mid-window, lowest drop first."""
    low = wrdata.read(folder / f"{name}_sweep_low.dat", min_rows=2)
    high = wrdata.read(folder / f"{name}_sweep_high.dat", min_rows=2)
    if low.names != high.names:
        raise MeasurementError(f"{low.path} and {high.path} hold different columns")
    if abs(low.scale[0] - high.scale[0]) > 1e-9 or np.any(np.diff(low.scale) >= 0) or np.any(np.diff(high.scale) <= 0):
        raise MeasurementError(f"{low.path} must fall and {high.path} rise from one starting point")
    values = np.vstack([low.values[::-1], high.values[1:]])
    lines = [" ".join(f"{column:<16}" for column in low.names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in values]
    (folder / f"{name}_sweep.dat").write_text("\n".join(lines) + "\n")


def condition_name(kind, supply, temp):
    return f"{kind}_{supply:g}v_{temp:g}c".replace("-", "m").replace(".", "p")


def run_transistors(folder, header, netlist, supply, temp):
    name = condition_name("transistors", supply, temp)
    circuit = f".include {netlist}\n.include {ROOT}/spice/guidor.sp"
    wrdata.simulate(folder, name, deck("transistors", supply, temp, header, circuit, "xdut", "guidor", name))
    join_sweeps(folder, name)
    return Sweep(folder, name, supply, temp)


def run_model(folder, header, card, supply, temp):
    name = condition_name("model", supply, temp)
    wrdata.simulate(folder, name, deck("model", supply, temp, header, f".include {card}", "Ndut", "guidor_fit", name))
    join_sweeps(folder, name)
    return Sweep(folder, name, supply, temp)


# fit and comparison

def fit(sweeps):
    """Every parameter of the model from the transistor sweeps, on their even points."""
    parameters = {}

    # fit the reference diode
    current = np.concatenate([sweep.sweep_current for sweep in sweeps])
    volts = np.concatenate([sweep.sweep_volts for sweep in sweeps])
    temps = np.concatenate([np.full(sweep.sweep_current.size, sweep.temp) for sweep in sweeps])
    reference, worst = fit_reference(current, volts, temps)
    parameters |= reference
    wrdata.note(f"reference diode: threshold {reference['reference_threshold']:.4f} V, "
                f"slope factor {reference['reference_slope_factor']:.3f}, worst misfit {worst * 1e3:.2f} mV")

    for output, _ in OUTPUTS:
        # fit the error inside the window
        drop, supply, temp, error = [], [], [], []
        for sweep in sweeps:
            used = sweep.window(output)
            used[1::2] = False
            drop.append(sweep.drop[output][used])
            supply.append(np.full(np.count_nonzero(used), sweep.supply))
            temp.append(np.full(np.count_nonzero(used), sweep.temp))
            error.append(sweep.ratio[output][used] - 1)
        terms = fit_window_error(*map(np.concatenate, (drop, supply, temp, error)))

        # Take the window error out before the edges are found, since the model multiplies the two.
        fall = [sweep.ratio[output] / (1 + window_error(sweep.drop[output], sweep.supply, sweep.temp, terms)) for sweep in sweeps]

        # place the edge against the reference pin
        found = [(sweep, edges(sweep.drop[output], share - 1, sweep.supply)[0]) for sweep, share in zip(sweeps, fall)]
        missing = [f"{sweep.supply:g} V, {sweep.temp:g} C" for sweep, edge in found if edge is None]
        if missing:
            raise MeasurementError(f"{output} shows no compliance edge near its rail at {', '.join(missing)}")
        place, worst = fit_edge_position([edge for _, edge in found], [np.median(sweep.reference_volts) for sweep in sweeps],
                                         [sweep.supply for sweep in sweeps], [sweep.temp for sweep in sweeps])
        terms |= place

        # fit the shape past the edge, below the window
        drop, ratio, edge, temp = [], [], [], []
        for (sweep, found_edge), share in zip(found, fall):
            used = sweep.drop[output] < WINDOW_LOW
            used[1::2] = False
            drop.append(sweep.drop[output][used])
            ratio.append(share[used])
            edge.append(np.full(np.count_nonzero(used), found_edge))
            temp.append(np.full(np.count_nonzero(used), sweep.temp))
        shape, misfit = fit_shape(*map(np.concatenate, (drop, ratio, edge, temp)))
        terms |= shape
        wrdata.note(f"{output}: edge placed within {worst * 1e3:.2f} mV, knee {shape['knee'] * 1e3:.2f} mV, "
                    f"slope {shape['slope'] * 100:.3f} %/V, shape misfit {misfit:.3f} (log)")
        parameters |= {f"{output}_{key}": value for key, value in terms.items()}
    return parameters


def compare(pairs):
    """Held-out agreement on ratio error and absolute current, edges from both, and the model's margin to the windows."""
    agreement, edge_gap, margin, pin_gap, compared = 0.0, 0.0, np.inf, 0.0, 0
    current_gap = {output: 0.0 for output, _ in OUTPUTS}
    for transistors, model, held_out in pairs:
        pin_gap = max(pin_gap, float(np.max(np.abs(model.reference_volts - transistors.reference_volts))))
        for output, _ in OUTPUTS:
            # compare ratio error and current inside the window on every point that the fit did not use
            used = transistors.window(output)
            if not held_out:
                used[0::2] = False
            if np.any(used):
                gap = np.abs(model.ratio[output][used] - transistors.ratio[output][used]) * 100
                agreement = max(agreement, float(np.max(gap)))
                share = np.abs(model.current[output][used] / transistors.current[output][used] - 1) * 100
                current_gap[output] = max(current_gap[output], float(np.max(share)))
                compared += int(np.count_nonzero(used))

            # compare the edges, a missing one taken at the rail
            rails = (0.0, transistors.supply)
            for end, rail, found, predicted in zip(("low", "high"), rails, transistors.edges(output), model.edges(output)):
                if found is None and predicted is None:
                    continue
                gap = abs((rail if predicted is None else predicted) - (rail if found is None else found)) * 1e3
                edge_gap = max(edge_gap, gap)
                shown = [f"{label} {'none' if value is None else f'{value:.4f} V'}"
                         for label, value in (("transistors", found), ("model", predicted))]
                wrdata.note(f"edge {output} {end} at {transistors.supply:g} V, {transistors.temp:g} C: "
                            f"{', '.join(shown)}, {gap:.1f} mV apart")

            # measure the model's edges from the window ends
            low, high = model.edges(output)
            if low is not None:
                margin = min(margin, (WINDOW_LOW - low) * 1e3)
            if high is not None:
                margin = min(margin, (high - (transistors.supply - WINDOW_HEADROOM)) * 1e3)
    if not compared:
        raise MeasurementError("no held-out point lies inside a window, so the model was not compared")
    if not np.isfinite(margin):
        raise MeasurementError("the model shows no compliance edge at all, so it has no edge margin")
    wrdata.note(f"compared ratio error and current at {compared} held-out points inside the windows")
    return agreement, current_gap, edge_gap, margin, pin_gap * 1e3


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the Verilog-A model to the transistors and compare the two.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, temperature and vdd")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the leaf cells")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for the decks and their results")
    args = parser.parse_args(argv)
    for option in ("header", "netlist", "dir"):
        if not getattr(args, option):
            raise MeasurementError(f"--{option} is not given and SIGNOFF_{option.upper()} is not set")
    folder = pathlib.Path(args.dir)

    # simulate the transistors
    conditions = [(supply, temp, False) for supply, temp in FIT_CONDITIONS]
    conditions += [(supply, temp, True) for supply, temp in HELD_OUT_CONDITIONS]
    transistors = []
    for supply, temp, held_out in conditions:
        wrdata.note(f"transistors at {supply:g} V, {temp:g} C{' (held out)' if held_out else ''}")
        transistors.append(run_transistors(folder, args.header, args.netlist, supply, temp))

    # fit and write the card
    parameters = fit([sweep for sweep, (_, _, held_out) in zip(transistors, conditions) if not held_out])
    card = folder / "guidor_fit.model"
    card.write_text(model_card(parameters))
    wrdata.note(f"wrote {card}")

    # simulate the model at the same conditions
    pairs = []
    for sweep, (supply, temp, held_out) in zip(transistors, conditions):
        wrdata.note(f"model at {supply:g} V, {temp:g} C")
        pairs.append((sweep, run_model(folder, args.header, card, supply, temp), held_out))

    agreement, current_gap, edge_gap, margin, pin_gap = compare(pairs)
    wrdata.report([("agree_pct", agreement), ("current_diff_pct", max(current_gap.values()))]
                  + [(f"current_diff_{output}_pct", gap) for output, gap in current_gap.items()]
                  + [("edge_diff_mv", edge_gap), ("edge_margin_mv", margin), ("iref_pin_diff_mv", pin_gap)])


if __name__ == "__main__":
    wrdata.run(main)
