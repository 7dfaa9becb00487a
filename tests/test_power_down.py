"""Power-down script"""


import numpy as np
import pytest

from tables import run_script, write_table

PINS = ["i_isrc20", "i_isnk20", "i_isnk10", "i_isnk5", "i_isnk2p5"]
WINDOW = ["--from", 20e-6, "--to", 40e-6]


def record(path, idd=(0.2e-6, 0.4e-6), pins=None, sign=1.0):
    """Write a record whose VDD current ramps linearly across the window and spikes outside it."""
    # Sample densely at the start of the window, so that a plain mean of samples reads low.
    inner = 19.5e-6 + 21e-6 * np.linspace(0, 1, 60) ** 3
    time = np.concatenate((np.linspace(0, 19e-6, 39), inner, np.linspace(41e-6, 60e-6, 20)))
    slope = (idd[1] - idd[0]) / 20e-6
    line = idd[0] + slope * (time - 20e-6)
    inside = (time >= 19.5e-6) & (time <= 40.5e-6)
    columns = {"time": time, "i_vdd": sign * np.where(inside, line, 50e-6)}
    pins = pins or {}
    for name in PINS:
        columns[name] = np.where(inside, pins.get(name, 1e-9), 2e-6)
    return write_table(path, columns)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_time_weighted_average(tmp_path, sign):
    result, figures = run("--data", record(tmp_path / "tran.txt", sign=sign), *WINDOW)
    assert result.returncode == 0, result.stderr
    assert figures["idd_off_ua"] == pytest.approx(0.3, abs=1e-6)
    assert figures["pin_off_na"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("worse, better", [("i_isrc20", "i_isnk2p5"), ("i_isnk2p5", "i_isrc20")])
def test_worst_pin_either_order(tmp_path, worse, better):
    path = record(tmp_path / "tran.txt", pins={worse: -5e-9, better: 3e-9})
    result, figures = run("--data", path, *WINDOW)
    assert result.returncode == 0, result.stderr
    assert figures["pin_off_na"] == pytest.approx(5.0, abs=1e-6)


def test_supply_over_limit(tmp_path):
    path = record(tmp_path / "tran.txt", idd=(1.2e-6, 1.4e-6))
    result, figures = run("--data", path, *WINDOW)
    assert result.returncode != 0
    assert figures["idd_off_ua"] == pytest.approx(1.3, abs=1e-6)
    assert "i_vdd" in result.stderr.splitlines()[-1]

    result, figures = run("--data", path, *WINDOW, "--idd-max-ua", 2)
    assert result.returncode == 0, result.stderr


def test_pin_over_limit(tmp_path):
    path = record(tmp_path / "tran.txt", pins={"i_isnk5": 12e-9})
    result, figures = run("--data", path, *WINDOW)
    assert result.returncode != 0
    assert figures["pin_off_na"] == pytest.approx(12.0, abs=1e-6)
    assert "i_isnk5" in result.stderr.splitlines()[-1]

    result, _ = run("--data", path, *WINDOW, "--pin-max-na", 15)
    assert result.returncode == 0, result.stderr


def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr.splitlines()[-1], result.stderr


def test_fails_on_bad_window(tmp_path):
    path = record(tmp_path / "tran.txt")
    fails(run("--data", path, "--from", 50e-6, "--to", 70e-6)[0], "not inside the record")
    fails(run("--data", path, "--from", 40e-6, "--to", 20e-6)[0], "later than")
    fails(run("--data", path, "--from", 45e-6, "--to", 45.5e-6)[0], "at least 3")


def test_fails_on_missing_or_garbled_input(tmp_path):
    path = record(tmp_path / "tran.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("i_isnk2p5")
    missing = tmp_path / "missing.txt"
    missing.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")
    fails(run("--data", missing, *WINDOW)[0], "no column i_isnk2p5")

    lines[50][1] = "nan"
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(" ".join(fields) for fields in lines) + "\n")
    fails(run("--data", garbled, *WINDOW)[0], "line 51")

    fails(run("--data", tmp_path / "absent.txt", *WINDOW)[0], "absent.txt")


def run(*args):
    return run_script("power_down.py", *args)
