"""Output excursion script"""

import numpy as np
import pytest

from tables import run_script, write_table

FINAL = 10e-6


def record(tmp_path, bumps, columns=("i_isnk10", "i_isnk5")):
    """Gaussian bumps of a given size (percent) and time on each output."""
    time = np.linspace(0, 14e-6, 1401)
    data = {"time": time}
    for name in columns:
        size, centre = bumps.get(name, (0.0, 8e-6))
        data[name] = FINAL * (1 + size / 100 * np.exp(-((time - centre) / 0.2e-6) ** 2))
    path = write_table(tmp_path / "tran.txt", data)
    final = write_table(tmp_path / "final.txt", {"op": [0.0], **{name: [FINAL] for name in columns}})
    return path, final


def excursion(path, final, start=2e-6, stop=14e-6, columns="i_isnk10,i_isnk5"):
    return run_script("excursion.py", "--data", path, "--final", final, "--columns", columns,
                      "--from", start, "--to", stop)


def test_known_bump(tmp_path):
    path, final = record(tmp_path, {"i_isnk5": (-3.5, 8e-6)})
    result, figures = excursion(path, final)
    assert result.returncode == 0, result.stderr
    assert figures["excursion_pct"] == pytest.approx(3.5, abs=1e-3)


@pytest.mark.parametrize("bumps", [{"i_isnk10": (2.0, 8e-6), "i_isnk5": (0.5, 9e-6)},
                                   {"i_isnk10": (0.5, 9e-6), "i_isnk5": (2.0, 8e-6)}])
def test_worst_output_either_order(tmp_path, bumps):
    path, final = record(tmp_path, bumps)
    result, figures = excursion(path, final)
    assert result.returncode == 0, result.stderr
    assert figures["excursion_pct"] == pytest.approx(2.0, abs=1e-3)


def test_window_excludes_outside_bump(tmp_path):
    path, final = record(tmp_path, {"i_isnk10": (5.0, 1e-6), "i_isnk5": (1.0, 8e-6)})
    result, figures = excursion(path, final)
    assert result.returncode == 0, result.stderr
    assert figures["excursion_pct"] == pytest.approx(1.0, abs=1e-3)


def test_fails_on_empty_window_or_missing_column(tmp_path):
    path, final = record(tmp_path, {})
    result, figures = excursion(path, final, start=5e-6, stop=5e-6)
    assert result.returncode != 0 and figures == {}
    result, figures = excursion(path, final, columns="i_isnk10,i_isnk2p5")
    assert result.returncode != 0 and figures == {}


def test_fails_on_garbled_or_missing_file(tmp_path):
    path, final = record(tmp_path, {})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time i_isnk10\n0 1e-5\nnot numbers\n")
    for data in (tmp_path / "absent.txt", garbled):
        result, figures = excursion(data, final, columns="i_isnk10")
        assert result.returncode != 0 and figures == {}
