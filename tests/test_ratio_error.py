"""Ratio error script"""


import numpy as np
import pytest

from tables import run_script, write_table

OUTPUTS = {"isrc20": 1.0, "isnk20": 1.0, "isnk10": 0.5, "isnk5": 0.25, "isnk2p5": 0.125}
POINTS = 11


def sweep(path, errors=None, slopes=None, reference=None, points=POINTS, opposite=False):
    """Write a sweep with planted ratio errors (percent) and current slopes (percent per volt)."""
    errors = errors or {}
    slopes = slopes or {}
    v_src = np.linspace(0.4, 1.3, points)
    v_snk = np.linspace(1.4, 3.2, points)
    if opposite:
        v_snk = v_snk[::-1]
    if reference is None:
        reference = np.full(points, 20e-6)
    columns = {"v-sweep": np.linspace(0, 1, points), "i_iref": reference}
    for output, ratio in OUTPUTS.items():
        voltage = v_src if output == "isrc20" else v_snk
        error = np.broadcast_to(errors.get(output, 0.0), (points,))
        slope = slopes.get(output, 0.0) * (voltage - voltage.min())
        columns["i_" + output] = ratio * reference * (1 + error / 100) * (1 + slope / 100)
    columns["v_src"] = v_src
    columns["v_snk"] = v_snk
    return write_table(path, columns)


def expected_change(slope, span):
    return slope / (1 + slope * span / 200)


def test_planted_error_in_one_output(tmp_path):
    # The reference drifts by 0.1% over the sweep, so only a pointwise ratio finds the planted error.
    reference = 20e-6 * np.linspace(0.9995, 1.0005, POINTS)
    path = sweep(tmp_path / "ratio.txt", errors={"isnk5": -0.031}, reference=reference)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["err_max_pct"] == pytest.approx(0.031, abs=1e-7)
    assert figures["err_isnk5_pct"] == pytest.approx(0.031, abs=1e-7)
    for output in ("isrc20", "isnk20", "isnk10", "isnk2p5"):
        assert figures[f"err_{output}_pct"] == pytest.approx(0, abs=1e-7)
    assert figures["err_2p5_pct"] == pytest.approx(0, abs=1e-7)
    assert "isnk5" in result.stderr


def test_err_2p5_is_worst_over_window(tmp_path):
    # The error crosses zero at mid-window, so a signed or mid-window figure would read near zero.
    error = np.linspace(0.012, -0.044, POINTS)
    result, figures = run(sweep(tmp_path / "ratio.txt", errors={"isnk2p5": error}))
    assert result.returncode == 0, result.stderr
    assert figures["err_2p5_pct"] == pytest.approx(0.044, abs=1e-7)
    assert figures["err_isnk2p5_pct"] == pytest.approx(0.044, abs=1e-7)
    assert figures["err_max_pct"] == pytest.approx(0.044, abs=1e-7)


@pytest.mark.parametrize("worse, better", [("isrc20", "isnk2p5"), ("isnk2p5", "isrc20")])
def test_worst_output_either_order(tmp_path, worse, better):
    path = sweep(tmp_path / "ratio.txt", errors={worse: 0.042, better: -0.017})
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["err_max_pct"] == pytest.approx(0.042, abs=1e-7)
    assert figures[f"err_{better}_pct"] == pytest.approx(0.017, abs=1e-7)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_file_either_order(tmp_path, order):
    worse = sweep(tmp_path / "up.txt", errors={"isnk10": 0.045, "isnk2p5": 0.01}, slopes={"isnk20": 0.018})
    better = sweep(tmp_path / "opposite.txt", errors={"isnk10": 0.02, "isnk2p5": 0.03}, slopes={"isnk20": 0.006},
                   opposite=True)
    files = [worse, better] if order == "worse first" else [better, worse]
    result, figures = run(*files)
    assert result.returncode == 0, result.stderr
    assert figures["err_max_pct"] == pytest.approx(0.045, abs=1e-6)
    assert figures["err_2p5_pct"] == pytest.approx(0.03, abs=1e-7)
    assert figures["dI_pct_per_v"] == pytest.approx(expected_change(0.018, 1.8), rel=1e-6)


@pytest.mark.parametrize("slopes, worst", [
    ({"isrc20": 0.02, "isnk20": 0.015}, 0.02),
    ({"isnk2p5": 0.02, "isrc20": 0.015}, 0.02),
])
def test_current_change_uses_own_voltage(tmp_path, slopes, worst):
    # The sourced window spans 0.9 V and the sunk one 1.8 V, so the wrong voltage halves or doubles a slope.
    result, figures = run(sweep(tmp_path / "ratio.txt", slopes=slopes))
    assert result.returncode == 0, result.stderr
    span = 0.9 if max(slopes, key=slopes.get) == "isrc20" else 1.8
    assert figures["dI_pct_per_v"] == pytest.approx(expected_change(worst, span), rel=1e-6)


def test_current_change_within_each_file(tmp_path):
    # Each file is flat, but their levels differ by 0.05%, which pooling the files would count.
    low = sweep(tmp_path / "low.txt")
    high = sweep(tmp_path / "high.txt", reference=np.full(POINTS, 20.01e-6))
    result, figures = run(low, high)
    assert result.returncode == 0, result.stderr
    assert figures["dI_pct_per_v"] == pytest.approx(0, abs=1e-9)


def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    message = [line for line in result.stderr.splitlines() if "FAIL" in line]
    assert len(message) == 1 and reason in message[0], result.stderr


def test_fails_on_nonpositive_reference(tmp_path):
    reference = np.full(POINTS, 20e-6)
    reference[4] = 0.0
    result, _ = run(sweep(tmp_path / "ratio.txt", reference=reference))
    fails(result, "i_iref")


def test_fails_on_zero_span(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    lines = path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v_snk")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "1.40000000e+00"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result, _ = run(path)
    fails(result, "v_snk")


def test_fails_on_too_few_points(tmp_path):
    result, _ = run(sweep(tmp_path / "ratio.txt", points=2))
    fails(result, "at least 3")


def test_fails_on_missing_column(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("i_isnk10")
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")
    result, _ = run(path)
    fails(result, "i_isnk10")


def test_fails_on_garbled_or_missing_file(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    path.write_text(path.read_text().replace("e-05", "e-0x", 1))
    fails(run(path)[0], "line 2")
    fails(run(sweep(tmp_path / "good.txt"), tmp_path / "absent.txt")[0], "absent.txt")


def block_sweep(path, output, ratio, voltage_name, error):
    """One block's sweep against its own reference column, with a planted ratio error (percent)."""
    reference = 20e-6 * np.linspace(0.999, 1.001, POINTS)
    columns = {"v-sweep": np.linspace(0, 1, POINTS), "i_ref": reference,
               "i_" + output: ratio * reference * (1 + np.asarray(error) / 100),
               voltage_name: np.linspace(0.3, 3.3, POINTS)}
    return write_table(path, columns)


@pytest.mark.parametrize("output, ratio, voltage_name", [("isnk10", 0.5, "v_snk"), ("isrc20", 1.0, "v_src")])
def test_one_block_against_its_reference(tmp_path, output, ratio, voltage_name):
    error = np.linspace(-0.004, 0.021, POINTS)
    path = block_sweep(tmp_path / "block.txt", output, ratio, voltage_name, error)
    result, figures = run(path, "--outputs", output, "--reference", "i_ref")
    assert result.returncode == 0, result.stderr
    assert figures["err_max_pct"] == pytest.approx(0.021, abs=1e-7)
    assert figures[f"err_{output}_pct"] == pytest.approx(0.021, abs=1e-7)
    assert "err_2p5_pct" not in figures


def test_one_block_fails_on_unknown_output_or_reference(tmp_path):
    path = block_sweep(tmp_path / "block.txt", "isnk10", 0.5, "v_snk", 0.0)
    fails(run(path, "--outputs", "isnk11", "--reference", "i_ref")[0], "isnk11")
    fails(run(path, "--outputs", "isnk10")[0], "i_iref")


def run(*args, points=POINTS, vdd=2.7):
    return run_script("ratio_error.py", "--points", points, "--vdd", vdd, *args)


@pytest.mark.parametrize("voltage_name, end", [("v_src", 0), ("v_src", -1), ("v_snk", 0), ("v_snk", -1)])
def test_fails_on_sweep_short_of_window_end(tmp_path, voltage_name, end):
    # Move one end of one bench voltage 50 mV inside its window (0.4 V to 1.3 V and 1.4 V to 2.3 V at 2.7 V).
    path = sweep(tmp_path / "ratio.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index(voltage_name)
    rows = lines[1:]
    inside = {("v_src", 0): 0.45, ("v_src", -1): 1.25, ("v_snk", 0): 1.45, ("v_snk", -1): 2.25}
    values = np.array([float(row[column]) for row in rows])
    values = np.clip(values, inside[(voltage_name, 0)] if end == 0 else -1, inside[(voltage_name, -1)] if end else 9)
    for row, value in zip(rows, values):
        row[column] = f"{value: .8e}"
    path.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")
    fails(run(path)[0], f"{voltage_name} runs from")
    assert run(sweep(tmp_path / "whole.txt"))[0].returncode == 0


def test_fails_on_missing_point(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    fails(run(path)[0], f"{POINTS - 1} points, the sweep has {POINTS}")


def test_fails_without_supply(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    result = run_script("ratio_error.py", "--points", POINTS, path)[0]
    assert result.returncode != 0
