"""Voltage injection deck"""

import sys

import pytest

from tables import SCRIPTS, run_script

sys.path.insert(0, str(SCRIPTS))
import loop_injection  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

CELLS = """* two cells
.subckt gd_amp VDD VSS MD OUT
XMIN OUT MD TAIL VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMREF FOLD MD TAIL VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMTAIL TAIL VBN VSS VSS sg13_hv_nmos
+ w=8u l=4u ng=1 m=1
.ends
.subckt gd_other A B
R1 A B 1k
.ends
"""
TOP = """.subckt guidor VDD VSS MD OUT
xamp VDD VSS MD OUT gd_amp
xother VDD VSS gd_other
.ends guidor
"""


def test_gate_moves_to_the_injected_node():
    lines = loop_injection.inject(CELLS, "gd_amp", "XMIN", "MD").splitlines()
    print("\n".join(lines))
    assert lines[0] == ".subckt gd_amp_injected VDD VSS MD OUT"
    assert lines[1].split()[:5] == ["XMIN", "OUT", "inject", "TAIL", "VSS"]

    # the matched device keeps its gate, and the continuation line is joined
    assert lines[2].split()[2] == "MD"
    assert "w=8u" in lines[3]
    assert lines[-3] == "Vinject inject MD dc 0 ac 1"
    assert lines[-2] == "Eprobe fed_back 0 MD 0 1"
    assert lines[-1].startswith(".ends")
    assert not any("gd_other" in line for line in lines)


def test_top_level_takes_the_injected_copy():
    top = loop_injection.top_level(TOP, "xamp", "gd_amp")
    assert "xamp VDD VSS MD OUT gd_amp_injected" in top
    assert "xother VDD VSS gd_other\n" in top


@pytest.mark.parametrize("cell, device, node, reason", [
    ("gd_missing", "XMIN", "MD", "no subcircuit gd_missing"),
    ("gd_amp", "XMOUT", "MD", "0 devices named XMOUT"),
    ("gd_amp", "XMTAIL", "MD", "no gate on MD"),
])
def test_wrong_target_fails(cell, device, node, reason):
    with pytest.raises(MeasurementError, match=reason):
        loop_injection.inject(CELLS, cell, device, node)


def test_missing_instance_fails():
    with pytest.raises(MeasurementError, match="0 instances xup"):
        loop_injection.top_level(TOP, "xup", "gd_up")


def test_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    result, figures = run_script("loop_injection.py", "--cell", "gd_up", "--instance", "xup", "--device", "XMN2",
                                 "--node", "MD", "--name", "up")
    assert result.returncode != 0 and not figures
    assert "must run under signoff" in result.stderr
