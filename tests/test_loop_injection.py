"""Voltage injection deck"""

import sys

import pytest

from tables import SCRIPTS, run_script, write_table

sys.path.insert(0, str(SCRIPTS))
import loop_injection  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

CELLS = """* two cells
.subckt gd_amp VDD VSS MD OUT
XMIN OUT MD TAIL VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMREF FOLD VGN TAIL VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMTAIL TAIL VBN VSS VSS sg13_hv_nmos
+ w=8u l=4u ng=1 m=1
XMS SD OUT MD MD sg13_hv_pmos w=10u l=1u ng=1 m=1
XCC OUT VSS cap_cmim w=31.6e-6 l=31.6e-6 m=1
.ends
.subckt gd_twice VDD VSS MD OUT
X0 OUT MD TAIL VSS sg13_hv_nmos ad=1p w=4u l=10u
X1 FOLD MD TAIL VSS sg13_hv_nmos ad=1p w=4u l=10u
.ends
.subckt gd_other A B
R1 A B 1k
.ends
"""
TOP = """.subckt guidor VDD VSS MD OUT md_wire=1
xamp VDD VSS MD OUT gd_amp
xother VDD VSS gd_other
.ends guidor
"""


def test_gate_moves_to_the_injected_node():
    lines = loop_injection.inject(CELLS, "gd_amp", "MD").splitlines()
    print("\n".join(lines))
    assert lines[0] == ".subckt gd_amp_injected VDD VSS MD OUT"
    assert lines[1].split()[:5] == ["XMIN", "OUT", "inject", "TAIL", "VSS"]

    # the other devices keep their terminals, and the continuation line is joined
    assert lines[2].split()[2] == "VGN"
    assert "w=8u" in lines[3]
    assert lines[4].split()[:5] == ["XMS", "SD", "OUT", "MD", "MD"]
    assert lines[-3] == "Vinject inject MD dc 0 ac 0"
    assert lines[-2] == "Eprobe fed_back 0 MD 0 1"
    assert lines[-1].startswith(".ends")
    assert not any("gd_other" in line for line in lines)


def test_extracted_names_match_in_any_case():
    lines = loop_injection.inject(CELLS.replace("XMIN OUT MD", "X7 OUT md"), "gd_amp", "MD").splitlines()
    assert lines[1].split()[:3] == ["X7", "OUT", "inject"]


def test_top_level_takes_the_injected_copy():
    top = loop_injection.top_level(TOP, "xamp", "gd_amp")
    assert "xamp VDD VSS MD OUT gd_amp_injected" in top
    assert "xother VDD VSS gd_other\n" in top


@pytest.mark.parametrize("cell, node, reason", [
    ("gd_missing", "MD", "no subcircuit gd_missing"),
    ("gd_amp", "OUTX", "0 MOS devices with a gate on OUTX"),
    ("gd_twice", "MD", "2 MOS devices with a gate on MD"),
])
def test_wrong_target_fails(cell, node, reason):
    with pytest.raises(MeasurementError, match=reason):
        loop_injection.inject(CELLS, cell, node)


def test_missing_instance_fails():
    with pytest.raises(MeasurementError, match="0 instances xup"):
        loop_injection.top_level(TOP, "xup", "gd_up")


@pytest.mark.parametrize("text", ["g3=gd_div3:xdiv3", "g3 gd_div3:xdiv3:MD", "=gd_div3:xdiv3:MD"])
def test_garbled_loop_fails(text):
    with pytest.raises(MeasurementError, match="is not NAME=CELL:INSTANCE:NODE"):
        loop_injection.parse_loop(text)


def test_deck_injects_every_loop_in_turn(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    monkeypatch.setattr(loop_injection.pathlib.Path, "read_text",
                        lambda self: TOP if self.name == "guidor.sp" else CELLS)
    text = loop_injection.deck("header.lib", netlist, [("out", "gd_amp", "xamp", "MD")], ["0", "1"], 3)
    assert "guidor md_wire=3" in text
    assert "xamp VDD VSS MD OUT gd_amp_injected" in text
    assert "foreach position 0 1" in text
    assert "alter @v.xdut.xamp.vinject[acmag] = 1" in text
    assert "wrdata loop_out_{$position}.dat t_re t_im" in text
    assert "wrdata headroom_{$position}.dat headroom_out" in text


def test_headroom_takes_the_smallest_over_positions(tmp_path):
    # unequal values in both orders
    write_table(tmp_path / "headroom_0.dat", {"headroom_a": 0.3, "headroom_b": 0.1})
    write_table(tmp_path / "headroom_1.dat", {"headroom_a": 0.2, "headroom_b": 0.4})
    loops = [("a", "gd_a", "xa", "MD"), ("b", "gd_b", "xb", "MD")]
    assert loop_injection.headroom(tmp_path, loops, ["0", "1"]) == [("headroom_a_v", 0.2), ("headroom_b_v", 0.1)]


def test_missing_headroom_table_fails(tmp_path):
    write_table(tmp_path / "headroom_0.dat", {"headroom_a": 0.3})
    with pytest.raises(MeasurementError, match="cannot read"):
        loop_injection.headroom(tmp_path, [("a", "gd_a", "xa", "MD")], ["0", "1"])


def test_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    result, figures = run_script("loop_injection.py", "--loop", "gup=gd_up:xup:MD", "--positions", "0.5")
    assert result.returncode != 0 and not figures
    assert "must run under signoff" in result.stderr
