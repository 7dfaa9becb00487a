"""Schematic generator against xschem's netlist"""

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import mksch  # noqa: E402

CELLS = sorted((ROOT / "cells").glob("gd_*.py"))
XSCHEMRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/xschem/xschemrc"


def netlist(schematic, folder):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    (pathlib.Path(os.environ.get("HOME", folder)) / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
                             "--tcl", "set top_is_subckt 1; set undo_type memory",
                             "-o", str(folder), "-N", "cell.spice", str(schematic)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "cell.spice").read_text()


def parse(text):
    ports, devices = None, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            ports = fields[2:]
        elif fields[0][0] in "XC":
            devices[fields[0]] = fields[1:]
    return ports, devices


@pytest.mark.parametrize("path", CELLS, ids=[path.stem for path in CELLS])
def test_netlist_matches_device_list(tmp_path, path):
    cell = mksch.load_cell(path)
    schematic = tmp_path / f"{path.stem}.sch"
    mksch.write_schematic(cell, schematic)
    ports, devices = parse(netlist(schematic, tmp_path))
    print(f"{path.stem}: {len(devices)} devices netlisted")

    assert ports == [name for name, _ in cell.PORTS]
    assert len(devices) == len(cell.DEVICES)
    for name, kind, nets, _, _ in cell.DEVICES:
        terminals = mksch.SYMBOLS[kind][1]
        instance = name if kind == "wire" else "X" + name
        assert devices[instance][:len(terminals)] == [nets[terminal] for terminal in terminals], instance


def test_unknown_terminal_fails(tmp_path):
    cell = tmp_path / "gd_bad.py"
    cell.write_text('PORTS = [("A", "inout")]\n'
                    'DEVICES = [("M1", "nmos", dict(d="A", g="A", s="A"), dict(w="1u", l="1u"), "no bulk")]\n')
    with pytest.raises(SystemExit):
        mksch.write_schematic(mksch.load_cell(cell), tmp_path / "gd_bad.sch")
