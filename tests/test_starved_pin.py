"""Starved pin script"""

import numpy as np
import pytest

from tables import run_script, write_table

WINDOW = ["--from", 3e-6, "--to", 12e-6]


def record(path, bumps=(), leakage=0.0, idd=(150e-6, 40e-6)):
    """ISNK10 sinks 10 uA outside the window and a leakage inside it, less the sourced bumps (nA, time).

    The window is sampled ten times as densely in its first half, so that a plain mean of the samples
    reads the supply's first level rather than the average of both."""
    time = np.unique(np.concatenate((np.linspace(0, 3e-6, 31), np.linspace(3e-6, 7.5e-6, 451),
                                     np.linspace(7.5e-6, 12e-6, 46), np.linspace(12e-6, 26e-6, 141))))
    inside = (time >= 3e-6) & (time <= 12e-6)
    pin = np.where(inside, leakage, 10e-6)
    for size, centre in bumps:
        pin = pin - size * 1e-9 * np.exp(-((time - centre) / 0.2e-6) ** 2)
    supply = np.where(time < 7.5e-6, idd[0], idd[1])
    supply = np.where(inside, supply, 300e-6)
    return write_table(path, {"time": time, "i_isnk10": pin, "i_vdd": supply})


def run(path, *extra):
    return run_script("starved_pin.py", "--data", path, "--pin", "i_isnk10", *WINDOW, *extra)


def test_known_source_and_supply(tmp_path):
    result, figures = run(record(tmp_path / "tran.txt", bumps=[(3.0, 6e-6)]))
    assert result.returncode == 0, result.stderr
    assert figures["source_na"] == pytest.approx(3.0, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(95.0, abs=0.1)


def test_sinking_leakage_is_negative(tmp_path):
    result, figures = run(record(tmp_path / "tran.txt", leakage=2e-9))
    assert result.returncode == 0, result.stderr
    assert figures["source_na"] == pytest.approx(-2.0, abs=1e-6)


@pytest.mark.parametrize("bumps", [[(3.0, 5e-6), (1.0, 9e-6)], [(1.0, 5e-6), (3.0, 9e-6)]])
def test_largest_bump_either_order(tmp_path, bumps):
    result, figures = run(record(tmp_path / "tran.txt", bumps=bumps))
    assert result.returncode == 0, result.stderr
    assert figures["source_na"] == pytest.approx(3.0, abs=1e-3)


def test_window_excludes_outside_bump(tmp_path):
    result, figures = run(record(tmp_path / "tran.txt", bumps=[(50.0, 2e-6), (1.0, 8e-6)]))
    assert result.returncode == 0, result.stderr
    assert figures["source_na"] == pytest.approx(1.0, abs=1e-3)


def test_named_figures(tmp_path):
    result, figures = run(record(tmp_path / "tran.txt"), "--source-name", "short_source_na",
                          "--supply-name", "short_idd_ua")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["short_source_na", "short_idd_ua"]


def fails(result, figures, reason):
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr.splitlines()[-1], result.stderr


def test_fails_on_reversed_supply(tmp_path):
    fails(*run(record(tmp_path / "tran.txt", idd=(-150e-6, -40e-6))), "positive")


def test_fails_on_window_outside_record(tmp_path):
    path = record(tmp_path / "tran.txt")
    fails(*run_script("starved_pin.py", "--data", path, "--pin", "i_isnk10", "--from", 3e-6, "--to", 30e-6),
          "not inside the record")
    fails(*run_script("starved_pin.py", "--data", path, "--pin", "i_isnk10", "--from", 5e-6, "--to", 5e-6),
          "empty")


def test_fails_on_missing_column(tmp_path):
    path = record(tmp_path / "tran.txt")
    fails(*run_script("starved_pin.py", "--data", path, "--pin", "i_isnk5", *WINDOW), "no column i_isnk5")
    fails(*run(path, "--supply", "i_vdda"), "no column i_vdda")


def test_fails_on_garbled_or_missing_file(tmp_path):
    path = record(tmp_path / "tran.txt")
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-0", "e+-", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    fails(*run(garbled), "line 41")
    fails(*run(tmp_path / "absent.txt"), "absent.txt")
