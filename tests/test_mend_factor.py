"""Baseline mend factor script"""

import numpy as np
import pytest

from tables import run_script, write_table

OUTPUTS = {"isrc20": 1.0, "isnk20": 1.0, "isnk10": 0.5, "isnk5": 0.25, "isnk2p5": 0.125}
POINTS = 7


def sweep(path, errors):
    columns = {"v-sweep": np.linspace(0, 1, POINTS), "i_iref": np.full(POINTS, 20e-6)}
    for output, ratio in OUTPUTS.items():
        columns["i_" + output] = np.full(POINTS, ratio * 20e-6 * (1 + errors.get(output, 0.0) / 100))
    columns["v_src"] = np.linspace(0.4, 1.9, POINTS)
    columns["v_snk"] = np.linspace(1.4, 2.9, POINTS)
    return write_table(path, columns)


def run(tmp_path, guidor, baseline):
    guidor_paths = [sweep(tmp_path / f"guidor_{index}.txt", errors) for index, errors in enumerate(guidor)]
    baseline_paths = [sweep(tmp_path / f"baseline_{index}.txt", errors) for index, errors in enumerate(baseline)]
    return run_script("mend_factor.py", "--guidor", *guidor_paths, "--baseline", *baseline_paths)


def test_known_factor(tmp_path):
    result, figures = run(tmp_path, [{"isnk20": 0.004}, {"isnk5": -0.002}], [{"isrc20": 0.3}, {"isnk20": 0.1}])
    assert result.returncode == 0, result.stderr
    assert figures["mend_factor"] == pytest.approx(75, rel=1e-4)
    assert figures["guidor_err_max_pct"] == pytest.approx(0.004, rel=1e-4)
    assert figures["baseline_err_max_pct"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("baseline", [[{"isnk10": 0.2}, {"isnk10": 0.05}], [{"isnk10": 0.05}, {"isnk10": 0.2}]])
def test_worst_sweep_either_order(tmp_path, baseline):
    result, figures = run(tmp_path, [{"isnk2p5": 0.01}, {"isnk2p5": 0.01}], baseline)
    assert result.returncode == 0, result.stderr
    assert figures["mend_factor"] == pytest.approx(20, rel=1e-4)


def test_worse_guidor_reads_below_one(tmp_path):
    result, figures = run(tmp_path, [{"isnk20": 0.02}], [{"isnk20": 0.01}])
    assert result.returncode == 0, result.stderr
    assert figures["mend_factor"] == pytest.approx(0.5, rel=1e-4)


def test_fails_on_zero_guidor_error(tmp_path):
    result, figures = run(tmp_path, [{}], [{"isnk20": 0.01}])
    assert result.returncode != 0
    assert figures == {}


def test_fails_on_missing_or_garbled_file(tmp_path):
    good = sweep(tmp_path / "good.txt", {"isnk20": 0.01})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("i_iref i_isrc20\n1e-5 banana\n")
    for baseline in (tmp_path / "absent.txt", garbled):
        result, figures = run_script("mend_factor.py", "--guidor", good, "--baseline", baseline)
        assert result.returncode != 0
        assert figures == {}


def test_fails_on_unequal_sweep_counts(tmp_path):
    good = sweep(tmp_path / "good.txt", {"isnk20": 0.01})
    result, _ = run_script("mend_factor.py", "--guidor", good, good, "--baseline", good)
    assert result.returncode != 0
