"""Catch leakage script"""

import pytest

from tables import run_script, write_table

COPIES = {"gd_down": 20e-6, "gd_div3": 2.5e-6}


def point(path, v_pin, leaks=None, copies=COPIES):
    """One operating point: each pin carries its copy less the leakage (A) that enters the mirror drain."""
    leaks = leaks or {}
    columns = {"v_pin": v_pin}
    for cell, copy in copies.items():
        columns[f"md_{cell}"] = copy
        columns[f"pin_{cell}"] = copy - leaks.get(cell, 0.0)
    return write_table(path, columns)


def run(*data, cells="gd_down,gd_div3"):
    return run_script("catch_leak.py", "--data", *data, "--cells", cells, "--min-copy", 1e-6)


def test_known_share(tmp_path):
    bottom = point(tmp_path / "bottom.txt", 1.4, {"gd_div3": 250e-12})
    top = point(tmp_path / "top.txt", 2.9)
    result, figures = run(bottom, top)
    assert result.returncode == 0, result.stderr
    assert figures["catch_leak_pct"] == pytest.approx(0.01, rel=1e-4)
    assert "gd_div3: 0.01 %" in result.stderr


def test_pin_sourcing_counts_as_leakage(tmp_path):
    bottom = point(tmp_path / "bottom.txt", 1.4, {"gd_down": -4e-9})
    result, figures = run(bottom)
    assert result.returncode == 0, result.stderr
    assert figures["catch_leak_pct"] == pytest.approx(0.02, rel=1e-4)


@pytest.mark.parametrize("leaks", [({"gd_down": 2e-9}, {"gd_div3": 0.1e-9}), ({"gd_div3": 0.1e-9}, {"gd_down": 2e-9})])
def test_worst_point_either_order(tmp_path, leaks):
    first = point(tmp_path / "first.txt", 1.4, leaks[0])
    second = point(tmp_path / "second.txt", 2.9, leaks[1])
    result, figures = run(first, second)
    assert result.returncode == 0, result.stderr
    assert figures["catch_leak_pct"] == pytest.approx(0.01, rel=1e-4)
    result, figures = run(second, first)
    assert figures["catch_leak_pct"] == pytest.approx(0.01, rel=1e-4)


@pytest.mark.parametrize("cells", ["gd_down,gd_div3", "gd_div3,gd_down"])
def test_worst_cell_either_order(tmp_path, cells):
    path = point(tmp_path / "bottom.txt", 1.4, {"gd_down": 1e-9, "gd_div3": 0.5e-9})
    result, figures = run(path, cells=cells)
    assert result.returncode == 0, result.stderr
    assert figures["catch_leak_pct"] == pytest.approx(0.02, rel=1e-4)


def fails(result, figures, reason):
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr.splitlines()[-1], result.stderr


def test_fails_on_cell_without_copy(tmp_path):
    path = point(tmp_path / "off.txt", 1.4, copies={"gd_down": 20e-6, "gd_div3": 3e-12})
    fails(*run(path), "gd_div3 draws")


def test_fails_on_missing_cell_or_level(tmp_path):
    path = point(tmp_path / "bottom.txt", 1.4)
    fails(*run(path, cells="gd_down,gd_div2"), "no column md_gd_div2")
    unlevelled = write_table(tmp_path / "unlevelled.txt", {"md_gd_down": 20e-6, "pin_gd_down": 20e-6})
    fails(*run(unlevelled, cells="gd_down"), "no column v_pin")


def test_fails_on_garbled_missing_or_swept_file(tmp_path):
    path = point(tmp_path / "bottom.txt", 1.4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("e-05", "e-0x", 1))
    fails(*run(path, garbled), "line 2")
    fails(*run(path, tmp_path / "absent.txt"), "absent.txt")
    swept = write_table(tmp_path / "swept.txt", {"v_pin": [1.4, 2.9], "md_gd_down": [20e-6, 20e-6],
                                                  "pin_gd_down": [20e-6, 20e-6]})
    fails(*run(swept, cells="gd_down"), "exactly one")
