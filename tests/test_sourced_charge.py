"""Sourced charge and dropout scripts"""

import numpy as np
import pytest

from tables import run_script, write_table


def record(path, pulses):
    """A pin that sinks 10 uA, with rectangular pulses (start, stop, current) laid over it."""
    time = np.linspace(0, 20e-6, 20001)
    pin = np.full(time.size, 10e-6)
    for start, stop, current in pulses:
        pin[(time >= start) & (time < stop)] = current
    return write_table(path, {"time": time, "i_isnk10": pin, "i_isnk5": np.full(time.size, 5e-6)})


def charge(path, start=2e-6, stop=13e-6):
    return run_script("sourced_charge.py", "--data", path, "--pin", "i_isnk10", "--from", start, "--to", stop)


def test_sourced_pulse_counts_and_sunk_current_does_not(tmp_path):
    # 20 uA sourced for 50 ns is 1 pC; the 10 uA that the pin sinks elsewhere must not count.
    result, figures = charge(record(tmp_path / "r.dat", [(3e-6, 3.05e-6, -20e-6)]))
    assert result.returncode == 0, result.stderr
    assert figures["charge_pc"] == pytest.approx(1.0, rel=0.01)


def test_pulse_outside_the_window_is_left_out(tmp_path):
    result, figures = charge(record(tmp_path / "r.dat", [(14e-6, 14.05e-6, -20e-6)]))
    assert result.returncode == 0, result.stderr
    assert figures["charge_pc"] == pytest.approx(0, abs=1e-9)


def test_window_outside_the_record_fails(tmp_path):
    result, figures = charge(record(tmp_path / "r.dat", []), stop=30e-6)
    assert result.returncode != 0
    assert not figures


def finals(path, isnk10=10e-6, isnk5=5e-6):
    return write_table(path, {"i_isnk10": [isnk10], "i_isnk5": [isnk5]})


def dropout(data, final, share=0.5):
    return run_script("dropout.py", "--data", data, "--final", final, "--columns", "i_isnk10,i_isnk5",
                      "--after", 2e-6, "--share", share)


def test_dropout_of_each_output(tmp_path):
    # ISNK10 falls to nothing for 126 ns; ISNK5 stays up.
    data = record(tmp_path / "r.dat", [(3e-6, 3.126e-6, 0.0)])
    result, figures = dropout(data, finals(tmp_path / "f.dat"))
    assert result.returncode == 0, result.stderr
    assert figures["dropout_isnk10_ns"] == pytest.approx(126, abs=2)
    assert figures["dropout_isnk5_ns"] == pytest.approx(0, abs=1e-9)
    assert figures["dropout_max_ns"] == pytest.approx(126, abs=2)


def test_dropout_with_a_zero_final_fails(tmp_path):
    result, figures = dropout(record(tmp_path / "r.dat", []), finals(tmp_path / "f.dat", isnk10=0.0))
    assert result.returncode != 0
    assert not figures
