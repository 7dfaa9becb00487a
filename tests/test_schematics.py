"""Leaf schematics against the top level"""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATICS = sorted((ROOT / "xschem").glob("gd_*.sch"))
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


def top_level_ports():
    """Net count of each leaf instance in the top level."""
    counts = {}
    for line in (ROOT / "spice/guidor.sp").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x"):
            counts[fields[-1]] = len(fields) - 2
    return counts


def test_every_instance_has_a_schematic():
    assert set(top_level_ports()) == {path.stem for path in SCHEMATICS}


@pytest.mark.parametrize("schematic", SCHEMATICS, ids=[path.stem for path in SCHEMATICS])
def test_schematic_netlists_for_the_top_level(tmp_path, schematic):
    text = netlist(schematic, tmp_path)
    subcircuits = re.findall(rf"^\.subckt {schematic.stem} (.*)$", text, re.MULTILINE)
    assert len(subcircuits) == 1, text[:400]
    ports = subcircuits[0].split()
    assert len(ports) == top_level_ports()[schematic.stem]

    # every device is its own instance
    devices = [line for line in text.splitlines() if line[:1] in ("X", "C", "R")]
    multipliers = [line for line in devices if re.search(r"\bm=(?!1\b)", line)]
    print(f"{schematic.stem}: {len(ports)} ports, {len(devices)} devices")
    assert devices and not multipliers, multipliers[:3]


def test_multiplier_is_caught(tmp_path):
    # A device copied with m=2 instead of repeated must fail the check above.
    schematic = tmp_path / "gd_probe.sch"
    text = (ROOT / "xschem/gd_div3.sch").read_text()
    schematic.write_text(re.sub(r"\bm=1\b", "m=2", text, count=1))
    devices = [line for line in netlist(schematic, tmp_path).splitlines() if line[:1] in ("X", "C", "R")]
    assert [line for line in devices if re.search(r"\bm=(?!1\b)", line)]
