"""Model fit"""

import sys

import numpy as np
import pytest

from tables import SCRIPTS, run_script, write_table

sys.path.insert(0, str(SCRIPTS))
import model_fit  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

REFERENCE = {"reference_threshold": 0.56, "reference_threshold_tc": -0.9e-3, "reference_specific_current": 2.4e-6,
             "reference_specific_current_exponent": 1.1, "reference_slope_factor": 1.65}
WINDOW = {"error": 2e-6, "error_per_volt": -3e-7, "error_per_supply": 1.5e-6, "error_per_kelvin": 4e-9,
          "error_supply_kelvin": 0.0}
EDGE = {"edge_offset": -0.06, "edge_per_supply": -0.017, "edge_per_kelvin": -1e-5, "edge_per_kelvin2": 2e-7}
SHAPE = {"knee": 4e-3, "slope": 5e-3, "slope_per_kelvin": -4e-6, "curvature": 3e-3, "floor_width": 0.085,
         "floor_width_tc": 2e-3, "floor_power": 1.36}


def planted_error(drop, supply, temp):
    return (WINDOW["error"] + WINDOW["error_per_volt"] * (drop - (supply + 1) / 2)
            + WINDOW["error_per_supply"] * (supply - 3.3) + WINDOW["error_per_kelvin"] * (temp - 27))


def planted_edge(volts, supply, temp):
    return (volts + EDGE["edge_offset"] + EDGE["edge_per_supply"] * (supply - 3.3) + EDGE["edge_per_kelvin"] * (temp - 27)
            + EDGE["edge_per_kelvin2"] * (temp - 27) ** 2)


def synthetic_sweeps(folder, shape=SHAPE):
    """Tables of every fit condition from known parameters, as the decks write them."""
    sweeps = []
    for supply, temp in model_fit.FIT_CONDITIONS:
        name = model_fit.condition_name("synthetic", supply, temp)
        volts = float(model_fit.reference_voltage(19.2e-6, temp, REFERENCE))
        drop = np.arange(0, supply + 1e-9, model_fit.STEP)
        columns = {"v_iref": np.full(drop.size, volts), "i_iref": np.full(drop.size, 19.2e-6)}
        for output, share in model_fit.OUTPUTS:
            edge = planted_edge(volts, supply, temp)
            knee, slope, curvature, width, power = model_fit.shape_values(shape, temp)
            ratio = (1 + planted_error(drop, supply, temp)) * model_fit.fall_off(drop, edge, knee, slope, curvature, width, power)
            columns[f"drop_{output}"] = drop
            columns[f"i_{output}"] = share * 19.2e-6 * ratio
        write_table(folder / f"{name}_sweep.dat", columns)
        current = np.arange(4e-6, 40.1e-6, 2e-6)
        write_table(folder / f"{name}_reference.dat",
                    {"v_iref": model_fit.reference_voltage(current, temp, REFERENCE), "i_iref": current})
        sweeps.append(model_fit.Sweep(folder, name, supply, temp))
    return sweeps


def test_reference_diode_values():
    # 0.3 V above threshold at 27 C: 2.4 uA * ln(1 + exp(0.3 V / (2 * 1.65 * 25.865 mV))) ** 2
    current = model_fit.reference_current(0.86, 27.0, REFERENCE)
    assert current == pytest.approx(30.145e-6, rel=1e-4)
    assert model_fit.reference_voltage(current, 27.0, REFERENCE) == pytest.approx(0.86, abs=1e-9)

    # a hotter diode has the lower threshold
    assert model_fit.reference_voltage(19.2e-6, 125.0, REFERENCE) < model_fit.reference_voltage(19.2e-6, -40.0, REFERENCE)


def test_edge_is_where_the_error_reaches_its_limit():
    knee, slope, curvature, width, power = model_fit.shape_values(SHAPE, 27.0)
    at_edge = model_fit.fall_off(0.75, 0.75, knee, slope, curvature, width, power)
    assert 1 - at_edge == pytest.approx(model_fit.EDGE_ERROR, rel=1e-3)

    # the current falls towards the rail and is whole inside the window
    drop = np.array([0.0, 0.2, 0.6, 0.75, 0.9, 1.4, 3.0])
    share = model_fit.fall_off(drop, 0.75, knee, slope, curvature, width, power)
    assert np.all(np.diff(share) >= 0)
    assert share[0] < 0.01
    assert 1 - share[-2] < 1e-9


def test_edges_interpolate_the_crossing():
    drop = np.linspace(0, 3.3, 331)
    error = -np.maximum(0.8 - drop, 0) * 0.01
    low, high = model_fit.edges(drop, error, 3.3)
    assert low == pytest.approx(0.75, abs=1e-9)
    assert high is None

    # a rise at the far end is an edge too
    low, high = model_fit.edges(drop, error + np.maximum(drop - 3.1, 0) * 0.01, 3.3)
    assert high == pytest.approx(3.15, abs=1e-9)

    # an output that stays within the limit has none
    assert model_fit.edges(drop, np.full(drop.size, 1e-5), 3.3) == (None, None)


def test_fit_recovers_known_parameters(tmp_path):
    parameters = model_fit.fit(synthetic_sweeps(tmp_path))

    assert parameters["reference_threshold"] == pytest.approx(REFERENCE["reference_threshold"], abs=2e-3)
    assert parameters["reference_slope_factor"] == pytest.approx(REFERENCE["reference_slope_factor"], rel=0.02)
    for output, _ in model_fit.OUTPUTS:
        fitted = {key[len(output) + 1:]: value for key, value in parameters.items() if key.startswith(output + "_")}
        assert fitted["error"] == pytest.approx(WINDOW["error"], rel=0.01)
        assert fitted["error_per_volt"] == pytest.approx(WINDOW["error_per_volt"], rel=0.01)
        assert fitted["error_per_supply"] == pytest.approx(WINDOW["error_per_supply"], rel=0.01)
        assert fitted["error_per_kelvin"] == pytest.approx(WINDOW["error_per_kelvin"], rel=0.02)
        assert fitted["edge_offset"] == pytest.approx(EDGE["edge_offset"], abs=2e-4)
        assert fitted["edge_per_supply"] == pytest.approx(EDGE["edge_per_supply"], rel=0.03)
        assert fitted["edge_per_kelvin"] == pytest.approx(EDGE["edge_per_kelvin"], abs=3e-6)
        assert fitted["edge_per_kelvin2"] == pytest.approx(EDGE["edge_per_kelvin2"], abs=5e-8)
        for supply, temp in model_fit.FIT_CONDITIONS + model_fit.HELD_OUT_CONDITIONS:
            placed = model_fit.edge_drop(0.8, supply, temp, fitted)
            assert placed == pytest.approx(planted_edge(0.8, supply, temp), abs=1e-3)
        for key in ("slope", "curvature", "floor_width", "floor_width_tc", "floor_power"):
            assert fitted[key] == pytest.approx(SHAPE[key], rel=0.05)
        assert fitted["slope_per_kelvin"] == pytest.approx(SHAPE["slope_per_kelvin"], rel=0.2)
        assert fitted["knee"] == pytest.approx(SHAPE["knee"], rel=0.2)


def test_card_round_trip(tmp_path):
    card = tmp_path / "guidor_fit.model"
    card.write_text(model_fit.model_card(REFERENCE))
    assert card.read_text().startswith(".model guidor_fit guidor\n")
    assert model_fit.read_card(card) == pytest.approx(REFERENCE)


def test_garbled_card_fails(tmp_path):
    card = tmp_path / "guidor_fit.model"
    card.write_text(".model guidor_fit guidor\n+ reference_threshold=zero\n")
    with pytest.raises(MeasurementError, match="not a number"):
        model_fit.read_card(card)
    with pytest.raises(MeasurementError, match="cannot read"):
        model_fit.read_card(tmp_path / "absent.model")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_fit.Sweep(tmp_path, "absent", 2.7, 27.0)


def test_garbled_sweep_fails(tmp_path):
    sweeps = synthetic_sweeps(tmp_path)
    path = tmp_path / f"{model_fit.condition_name('synthetic', 2.7, -40.0)}_sweep.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="does not parse"):
        model_fit.Sweep(tmp_path, model_fit.condition_name("synthetic", 2.7, -40.0), 2.7, -40.0)
    assert len(sweeps) == len(model_fit.FIT_CONDITIONS)


def test_fit_fails_without_an_edge(tmp_path):
    sweeps = synthetic_sweeps(tmp_path)
    sweeps[2].ratio["isnk5"] = np.ones_like(sweeps[2].ratio["isnk5"])
    with pytest.raises(MeasurementError, match="isnk5 shows no compliance edge"):
        model_fit.fit(sweeps)


def test_run_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    result, figures = run_script("model_fit.py")
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
    assert figures == {}


def condition_table(folder, kind, supply, temp, scale=1.0, output_scale=None):
    """One condition's sweep written from the planted parameters, with its currents scaled."""
    name = model_fit.condition_name(kind, supply, temp)
    volts = float(model_fit.reference_voltage(19.2e-6, temp, REFERENCE))
    drop = np.arange(0, supply + 1e-9, model_fit.STEP)
    reference = 19.2e-6 * scale
    columns = {"v_iref": np.full(drop.size, volts), "i_iref": np.full(drop.size, reference)}
    for output, share in model_fit.OUTPUTS:
        knee, slope, curvature, width, power = model_fit.shape_values(SHAPE, temp)
        ratio = (1 + planted_error(drop, supply, temp)) * model_fit.fall_off(
            drop, planted_edge(volts, supply, temp), knee, slope, curvature, width, power)
        columns[f"drop_{output}"] = drop
        columns[f"i_{output}"] = share * reference * ratio * (output_scale or {}).get(output, 1.0)
    write_table(folder / f"{name}_sweep.dat", columns)
    current = np.arange(4e-6, 40.1e-6, 2e-6)
    write_table(folder / f"{name}_reference.dat",
                {"v_iref": model_fit.reference_voltage(current, temp, REFERENCE), "i_iref": current})
    return model_fit.Sweep(folder, name, supply, temp)


def held_out_pairs(folder, scale=1.0, planted=None):
    """Transistor and model sweeps at every held-out condition, the model's changed only where planted."""
    pairs = []
    for supply, temp in model_fit.HELD_OUT_CONDITIONS:
        transistors = condition_table(folder, "transistors", supply, temp)
        output_scale = (planted or {}).get((supply, temp))
        model = condition_table(folder, "model", supply, temp, scale, output_scale)
        pairs.append((transistors, model, True))
    return pairs


def test_compare_current_gap_with_equal_ratios(tmp_path):
    # The model's pin current is 0.1% high, so every output is 0.1% high while every ratio agrees.
    agreement, current_gap, *_ = model_fit.compare(held_out_pairs(tmp_path, scale=1.001))
    assert agreement == pytest.approx(0, abs=1e-5)
    for output, _ in model_fit.OUTPUTS:
        assert current_gap[output] == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("worse, better", [("isnk5", "isrc20"), ("isrc20", "isnk5")])
def test_compare_reads_every_held_out_condition(tmp_path, worse, better):
    # Plant the errors at 3.15 V and 0 C only, the held-out point between the supply ends.
    planted = {(3.15, 0.0): {worse: 1.0004, better: 0.9998}}
    agreement, current_gap, *_ = model_fit.compare(held_out_pairs(tmp_path, planted=planted))
    assert agreement == pytest.approx(0.04, rel=1e-4)
    assert current_gap[worse] == pytest.approx(0.04, rel=1e-4)
    assert current_gap[better] == pytest.approx(0.02, rel=1e-4)
    others = [output for output, _ in model_fit.OUTPUTS if output not in (worse, better)]
    assert max(current_gap[output] for output in others) == pytest.approx(0, abs=1e-5)


def test_join_sweeps_runs_rail_to_rail(tmp_path):
    # The low sweep falls from 1.85 V to 0 V and the high one rises from 1.85 V to 2.7 V.
    low = np.round(np.arange(1.85, -0.001, -0.05), 10)
    high = np.round(np.arange(1.85, 2.701, 0.05), 10)
    write_table(tmp_path / "cond_sweep_low.dat", {"v-sweep": low, "drop_isnk20": low, "i_isnk20": 1e-6 * low})
    write_table(tmp_path / "cond_sweep_high.dat", {"v-sweep": high, "drop_isnk20": high, "i_isnk20": 1e-6 * high})
    model_fit.join_sweeps(tmp_path, "cond")
    table = model_fit.wrdata.read(tmp_path / "cond_sweep.dat")
    drop = table.column("drop_isnk20")
    assert len(drop) == len(low) + len(high) - 1
    assert drop[0] == pytest.approx(0, abs=1e-12) and drop[-1] == pytest.approx(2.7)
    assert np.all(np.diff(drop) > 0)
    assert table.column("i_isnk20") == pytest.approx(1e-6 * drop)


def test_join_sweeps_fails_on_other_start(tmp_path):
    low = np.arange(1.8, -0.001, -0.05)
    high = np.arange(1.85, 2.701, 0.05)
    write_table(tmp_path / "cond_sweep_low.dat", {"v-sweep": low, "i_isnk20": low})
    write_table(tmp_path / "cond_sweep_high.dat", {"v-sweep": high, "i_isnk20": high})
    with pytest.raises(MeasurementError, match="one starting point"):
        model_fit.join_sweeps(tmp_path, "cond")
    with pytest.raises(MeasurementError, match="cannot read"):
        model_fit.join_sweeps(tmp_path, "absent")
