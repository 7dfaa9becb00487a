"""Settling script"""

import math

import numpy as np
import pytest

from tables import run_script, write_table

FINAL = 20e-6
TAU = 1e-6
SETTLE_US = 1e6 * TAU * math.log(200)


def first_order(time, start, tau, final=FINAL):
    return np.where(time > start, final * (1 - np.exp(-(time - start) / tau)), 0.0)


def finals(tmp_path, **values):
    return write_table(tmp_path / "final.txt", values)


def test_first_order_settle(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    data = write_table(tmp_path / "tran.txt", {"time": time, "i_isnk20": first_order(time, 1e-6, TAU)})
    result, figures = run("--data", data, "--columns", "i_isnk20", "--final", finals(tmp_path, i_isnk20=FINAL),
                          "--band-pct", 0.5, "--start-time", 1e-6)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(SETTLE_US, abs=2e-3)
    assert "i_isnk20" in result.stderr


def test_ramp_ending_exactly_at_threshold(tmp_path):
    # VDD stops at exactly 2.7 V, so the start is taken 1 mV below and interpolated within the last step.
    time = np.linspace(0, 30e-6, 301)
    vdd = 2.7 * np.minimum(time / 10e-6, 1.0)
    data = write_table(tmp_path / "tran.txt", {"time": time, "vdd": vdd, "i_isrc20": first_order(time, 10e-6, TAU)})
    result, figures = run("--data", data, "--columns", "i_isrc20", "--final", finals(tmp_path, i_isrc20=FINAL),
                          "--band-pct", 0.5, "--start-column", "vdd", "--start-level", 2.699)
    assert result.returncode == 0, result.stderr
    start_us = 10 * 2.699 / 2.7
    assert figures["settle_us"] == pytest.approx(10 + SETTLE_US - start_us, abs=1e-3)


@pytest.mark.parametrize("columns", ["i_isnk10,i_isnk2p5", "i_isnk2p5,i_isnk10"])
def test_worst_output_either_order(tmp_path, columns):
    time = np.linspace(0, 30e-6, 3001)
    data = write_table(tmp_path / "tran.txt", {
        "time": time,
        "i_isnk10": first_order(time, 0, TAU, 10e-6),
        "i_isnk2p5": first_order(time, 0, 2 * TAU, 2.5e-6),
    })
    final = finals(tmp_path, i_isnk10=10e-6, i_isnk2p5=2.5e-6)
    result, figures = run("--data", data, "--columns", columns, "--final", final, "--band-pct", 0.5, "--start-time", 0)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(2 * SETTLE_US, abs=4e-3)


def test_settle_from_above(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    data = write_table(tmp_path / "tran.txt", {"time": time, "i_isnk5": 5e-6 * (1 + 0.5 * np.exp(-time / TAU))})
    result, figures = run("--data", data, "--columns", "i_isnk5", "--final", finals(tmp_path, i_isnk5=5e-6),
                          "--band-pct", 0.5, "--start-time", 0)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(1e6 * TAU * math.log(100), abs=2e-3)


def test_last_exit_counts(tmp_path):
    # The output enters the band at 1.9 us, leaves it on a glitch and is back for good at 6.45 us.
    time = np.linspace(0, 10e-6, 1001)
    corners = np.array([0, 2, 6.0, 6.1, 6.4, 6.5, 10]) * 1e-6
    shape = np.array([0.9, 1.0, 1.0, 1.01, 1.01, 1.0, 1.0])
    data = write_table(tmp_path / "tran.txt", {"time": time, "i_isnk20": FINAL * np.interp(time, corners, shape)})
    result, figures = run("--data", data, "--columns", "i_isnk20", "--final", finals(tmp_path, i_isnk20=FINAL),
                          "--band-pct", 0.5, "--start-time", 0)
    assert result.returncode == 0, result.stderr
    assert figures["settle_us"] == pytest.approx(6.45, abs=1e-6)


def test_second_event_after(tmp_path):
    # EN falls at 30 us and rises again at 40 us; the first start-up is slower and must be ignored.
    time = np.linspace(0, 60e-6, 6001)
    enable = np.interp(time, np.array([0, 1, 1.01, 30, 30.01, 40, 40.01, 60]) * 1e-6,
                       [0, 0, 3.3, 3.3, 0, 0, 3.3, 3.3])
    output = np.where(time < 30e-6, first_order(time, 1.005e-6, 2 * TAU), first_order(time, 40.005e-6, TAU))
    data = write_table(tmp_path / "tran.txt", {"time": time, "en": enable, "i_isrc20": output})
    result, figures = run("--data", data, "--columns", "i_isrc20", "--final", finals(tmp_path, i_isrc20=FINAL),
                          "--band-pct", 0.5, "--start-column", "EN", "--start-level", 1.65,
                          "--after", 35e-6, "--name", "resettle_us")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["resettle_us"]
    assert figures["resettle_us"] == pytest.approx(SETTLE_US, abs=2e-3)


def test_one_value_under_two_names(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    output = first_order(time, 40.005e-6, TAU)
    data = write_table(tmp_path / "tran.txt", {"time": time, "i_isrc20": output})
    result, figures = run("--data", data, "--columns", "i_isrc20", "--final", finals(tmp_path, i_isrc20=FINAL),
                          "--band-pct", 0.5, "--start-time", 40.005e-6, "--after", 35e-6,
                          "--name", "settle_us,reference_late_settle_us")
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["settle_us", "reference_late_settle_us"]
    assert figures["settle_us"] == figures["reference_late_settle_us"] == pytest.approx(SETTLE_US, abs=2e-3)


def test_inside_from_start(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    data = write_table(tmp_path / "tran.txt", {"time": time, "i_isnk20": np.full(time.shape, FINAL * 1.001)})
    result, figures = run("--data", data, "--columns", "i_isnk20", "--final", finals(tmp_path, i_isnk20=FINAL),
                          "--band-pct", 0.5, "--start-time", 0)
    assert result.returncode == 0, result.stderr
    assert figures == {"settle_us": 0.0}


def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    message = [line for line in result.stderr.splitlines() if "FAIL" in line]
    assert len(message) == 1 and reason in message[0], result.stderr


@pytest.fixture
def record(tmp_path):
    time = np.linspace(0, 20e-6, 201)
    vdd = 2.7 * np.minimum(time / 10e-6, 1.0)
    return write_table(tmp_path / "tran.txt", {
        "time": time,
        "vdd": vdd,
        "i_isnk20": first_order(time, 1e-6, TAU),
        "i_isnk5": first_order(time, 1e-6, TAU, 5.05e-6),
    })


def test_fails_on_wrong_final_value(tmp_path, record):
    final = finals(tmp_path, i_isnk20=FINAL, i_isnk5=5e-6)
    fails(run("--data", record, "--columns", "i_isnk20,i_isnk5", "--final", final, "--band-pct", 0.5,
              "--start-time", 0)[0], "i_isnk5 ends")


def test_fails_when_start_never_reached(tmp_path, record):
    final = finals(tmp_path, i_isnk20=FINAL)
    fails(run("--data", record, "--columns", "i_isnk20", "--final", final, "--band-pct", 0.5,
              "--start-column", "vdd", "--start-level", 3.0)[0], "never reaches")
    fails(run("--data", record, "--columns", "i_isnk20", "--final", final, "--band-pct", 0.5,
              "--start-time", 25e-6)[0], "after the end")


def test_fails_on_bad_final_file(tmp_path, record):
    arguments = ["--data", record, "--columns", "i_isnk20", "--band-pct", 0.5, "--start-time", 0]
    fails(run(*arguments, "--final", finals(tmp_path, i_isnk5=5e-6))[0], "no column i_isnk20")
    fails(run(*arguments, "--final", finals(tmp_path, i_isnk20=0.0))[0], "zero")
    two_rows = write_table(tmp_path / "two.txt", {"i_isnk20": np.array([FINAL, FINAL])})
    fails(run(*arguments, "--final", two_rows)[0], "exactly one")


def test_fails_on_garbled_data(tmp_path, record):
    final = finals(tmp_path, i_isnk20=FINAL)
    arguments = ["--columns", "i_isnk20", "--final", final, "--band-pct", 0.5, "--start-time", 0]
    lines = record.read_text().splitlines()
    lines[7] = lines[7].replace("e-0", "e+-", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    fails(run("--data", garbled, *arguments)[0], "line 8")

    untimed = tmp_path / "untimed.txt"
    untimed.write_text(record.read_text().replace("time", "tyme", 1))
    fails(run("--data", untimed, *arguments)[0], "no column time")

    fails(run("--data", tmp_path / "absent.txt", *arguments)[0], "absent.txt")


def run(*args):
    return run_script("settling.py", *args)
