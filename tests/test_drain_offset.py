"""Mirror drain offset script"""

import numpy as np
import pytest

from tables import run_script, write_table

POINTS = 11
LOOPS = {"col": ("v_mdc", "v_vgn"), "up": ("v_md_up", "v_vcol"), "down": ("v_mdm", "v_vgn"),
         "div1": ("v_md1", "v_vgn"), "div2": ("v_md2", "v_vgn"), "div3": ("v_md3", "v_vgn")}


def sweep(path, offsets=None, points=POINTS):
    """Write a sweep of the whole circuit with planted drain offsets (volts) against VGN or VCOL."""
    offsets = offsets or {}
    v_vgn = np.linspace(0.81, 0.83, points)
    columns = {"v-sweep": np.linspace(0, 1, points), "v_src": np.linspace(0.3, 1.4, points),
               "v_snk": np.linspace(1.3, 2.5, points), "v_vgn": v_vgn, "v_vcol": np.linspace(1.9, 1.95, points)}
    for loop, (drain, reference) in LOOPS.items():
        columns[drain] = columns[reference] + np.broadcast_to(offsets.get(loop, 0.0), (points,))
    return write_table(path, columns)


def run(*args, loops="col,up,down,div1,div2,div3", points=POINTS, vdd=2.7):
    return run_script("drain_offset.py", "--points", points, "--vdd", vdd, "--loops", loops, *args)


def test_known_offset_of_one_loop(tmp_path):
    # The offset changes sign over the sweep, so a signed or mean figure would read near zero.
    offset = np.linspace(0.4e-3, -0.7e-3, POINTS)
    result, figures = run(sweep(tmp_path / "ratio.txt", {"div2": offset}))
    assert result.returncode == 0, result.stderr
    assert figures["drain_offset_max_mv"] == pytest.approx(0.7, abs=1e-6)
    assert figures["drain_offset_div2_mv"] == pytest.approx(0.7, abs=1e-6)
    for loop in ("col", "up", "down", "div1", "div3"):
        assert figures[f"drain_offset_{loop}_mv"] == pytest.approx(0, abs=1e-6)
    assert "div2 0.7000 mV" in result.stderr


def test_up_loop_refers_to_vcol(tmp_path):
    # A drain equal to VCOL sits about 1.1 V from VGN, so the wrong reference reads a thousand times high.
    result, figures = run(sweep(tmp_path / "ratio.txt", {"up": 0.25e-3}), loops="up")
    assert result.returncode == 0, result.stderr
    assert figures["drain_offset_up_mv"] == pytest.approx(0.25, abs=1e-6)
    assert figures["drain_offset_max_mv"] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("loops", ["up,div3", "div3,up"])
def test_worst_loop_either_order(tmp_path, loops):
    result, figures = run(sweep(tmp_path / "ratio.txt", {"up": 1.2e-3, "div3": -0.3e-3}), loops=loops)
    assert result.returncode == 0, result.stderr
    assert figures["drain_offset_max_mv"] == pytest.approx(1.2, abs=1e-6)
    assert figures["drain_offset_div3_mv"] == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("order", ["worse first", "worse last"])
def test_worst_file_either_order(tmp_path, order):
    worse = sweep(tmp_path / "together.txt", {"down": 0.9e-3, "col": 0.1e-3})
    better = sweep(tmp_path / "opposite.txt", {"down": 0.2e-3, "col": 0.5e-3})
    files = [worse, better] if order == "worse first" else [better, worse]
    result, figures = run(*files)
    assert result.returncode == 0, result.stderr
    assert figures["drain_offset_max_mv"] == pytest.approx(0.9, abs=1e-6)
    assert figures["drain_offset_down_mv"] == pytest.approx(0.9, abs=1e-6)
    assert figures["drain_offset_col_mv"] == pytest.approx(0.5, abs=1e-6)


def fails(result, figures, reason):
    assert result.returncode != 0
    assert figures == {}
    message = [line for line in result.stderr.splitlines() if "FAIL" in line]
    assert len(message) == 1 and reason in message[0], result.stderr


def test_fails_on_missing_column(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("v_md_up")
    path.write_text("\n".join(" ".join(fields[:column] + fields[column + 1:]) for fields in lines) + "\n")
    fails(*run(path), "v_md_up")
    assert run(path, loops="div1")[0].returncode == 0


def test_fails_on_garbled_or_missing_file(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    path.write_text(path.read_text().replace("e-01", "e-0x", 1))
    fails(*run(path), "line 2")
    fails(*run(sweep(tmp_path / "good.txt"), tmp_path / "absent.txt"), "absent.txt")


def test_fails_on_short_sweep(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    fails(*run(path), f"{POINTS - 1} points, the sweep has {POINTS}")
    fails(*run(sweep(tmp_path / "two.txt", points=2), points=2), "at least 3")


@pytest.mark.parametrize("loops, voltage_name", [("up", "v_src"), ("div2", "v_snk")])
def test_fails_on_sweep_short_of_window(tmp_path, loops, voltage_name):
    # At 3.6 V the windows reach 2.2 V and 3.2 V, beyond the sweep's ends.
    fails(*run(sweep(tmp_path / "ratio.txt"), loops=loops, vdd=3.6), f"{voltage_name} runs from")


def test_fails_on_unknown_loop_or_no_supply(tmp_path):
    path = sweep(tmp_path / "ratio.txt")
    fails(*run(path, loops="div4"), "div4")
    result = run_script("drain_offset.py", "--points", POINTS, "--loops", "div2", path)[0]
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
