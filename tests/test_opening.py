"""Opening script"""

import numpy as np
import pytest

from tables import run_script, write_table

COPY = 10e-6
CLEAN_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 401\n"


def pin_current(bench, edge):
    """A pin that takes the copy above its opening and nothing below it, with a 50 mV soft edge."""
    return COPY * np.clip((bench - edge) / 0.05, 0, 1)


def opening(path, edge_down=0.9, edge_up=0.9, sourced=0.0, drain_offset=0.0):
    """Write one sweep of the bench voltage from 1.6 V to 0 V and back, with the edge of each direction."""
    down = np.linspace(1.6, 0, 201)
    up = np.linspace(0, 1.6, 201)[1:]
    bench = np.concatenate([down, up])
    current = np.concatenate([pin_current(down, edge_down), pin_current(up, edge_up)])
    current = current - sourced * (bench < 0.5)
    columns = {"v-sweep": np.linspace(0, 2, bench.size), "v_bench": bench, "v_pin": bench,
               "v_vgn": np.full(bench.size, 0.8), "v_md": 0.8 + drain_offset * (bench < 0.9),
               "i_pin": current, "i_md": np.full(bench.size, COPY)}
    return write_table(path, columns)


def window(path, leak):
    pin = np.linspace(1.4, 1.7, 31)
    columns = {"v-sweep": np.linspace(0, 1, 31), "v_bench": pin, "v_pin": pin,
               "i_pin": np.full(31, COPY) - leak, "i_md": np.full(31, COPY)}
    return write_table(path, columns)


def log(path, text=CLEAN_LOG):
    path.write_text(text)
    return path


def run(data, log_path, mode=0):
    return run_script("opening.py", data, "--log", log_path, "--mode", mode)


def test_one_state_reads_zero(tmp_path):
    result, figures = run(opening(tmp_path / "o.dat"), log(tmp_path / "run.log"))
    assert result.returncode == 0, result.stderr
    assert figures["opening_hysteresis_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["opening_stepped_points"] == 0
    assert figures["opening_sourced_na"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("down, up", [(0.9, 0.95), (0.95, 0.9)])
def test_shifted_edge_in_both_orders(tmp_path, down, up):
    # A 50 mV shift of a 50 mV edge moves the whole copy at one bench voltage.
    result, figures = run(opening(tmp_path / "o.dat", down, up), log(tmp_path / "run.log"))
    assert result.returncode == 0, result.stderr
    assert figures["opening_hysteresis_pct"] == pytest.approx(100, rel=0.05)


def test_sourced_current_and_drain_offset(tmp_path):
    result, figures = run(opening(tmp_path / "o.dat", sourced=3e-9, drain_offset=2e-3), log(tmp_path / "run.log"))
    assert result.returncode == 0, result.stderr
    assert figures["opening_sourced_na"] == pytest.approx(3, rel=1e-6)
    assert figures["opening_md_offset_mv"] == pytest.approx(2, rel=1e-6)


def test_catch_share_at_the_window_bottom(tmp_path):
    result, figures = run(window(tmp_path / "w.dat", 2e-10), log(tmp_path / "run.log"), mode=1)
    assert result.returncode == 0, result.stderr
    assert figures["catch_pct"] == pytest.approx(0.002, rel=1e-6)


def test_stepping_past_the_first_point_is_counted(tmp_path):
    text = CLEAN_LOG + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 2
    result, figures = run(opening(tmp_path / "o.dat"), log(tmp_path / "run.log", text))
    assert result.returncode == 0, result.stderr
    assert figures["opening_stepped_points"] == 2


@pytest.mark.parametrize("text", [
    CLEAN_LOG + "Warning: source stepping failed\nNote: Transient op started\n",
    CLEAN_LOG + "Note: Starting true gmin stepping\n",
    "Note: Starting dynamic gmin stepping\n",
])
def test_failed_stepping_or_no_analysis_fails(tmp_path, text):
    result, figures = run(opening(tmp_path / "o.dat"), log(tmp_path / "run.log", text))
    assert result.returncode != 0
    assert not figures


def test_one_direction_only_fails(tmp_path):
    bench = np.linspace(1.6, 0, 201)
    path = write_table(tmp_path / "o.dat", {"v-sweep": bench, "v_bench": bench, "v_pin": bench,
                                            "v_vgn": bench * 0 + 0.8, "v_md": bench * 0 + 0.8,
                                            "i_pin": pin_current(bench, 0.9), "i_md": bench * 0 + COPY})
    result, figures = run(path, log(tmp_path / "run.log"))
    assert result.returncode != 0
    assert "does not fall by 1 V and rise again" in result.stderr


def test_missing_log_or_table_fails(tmp_path):
    result, _ = run(opening(tmp_path / "o.dat"), tmp_path / "absent.log")
    assert result.returncode != 0
    result, _ = run(tmp_path / "absent.dat", log(tmp_path / "run.log"))
    assert result.returncode != 0
