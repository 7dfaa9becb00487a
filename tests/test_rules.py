"""Layout rule script"""

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "rules.py"
CASES = pathlib.Path(__file__).resolve().parent / "cases"

METAL1_SHEET = 0.110
METAL2_SHEET = 0.088
UNIT_CURRENT = 2.5e-6
STRIP_WIDTH = 2.0
LEFT_PIN = [["10/2", "0", "10", "1", "12"], ["10/25", "label", "VSS", "0.5", "11"]]


def read_case(name):
    """Rectangles and labels of a case, one a line: 'L/D left bottom right top' or 'L/D label TEXT x y'."""
    shapes = []
    for line in (CASES / name).read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            shapes.append(fields)
    return shapes


def write_gds(path, shapes, mirror=False, reverse=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    sign = -1 if mirror else 1
    for fields in reversed(shapes) if reverse else shapes:
        number, datatype = map(int, fields[0].split("/"))
        target = top.shapes(layout.layer(number, datatype))
        if fields[1] == "label":
            x, y = float(fields[3]), float(fields[4])
            target.insert(db.DText(fields[2], db.DTrans(db.DVector(sign * x, y))))
        else:
            left, bottom, right, upper = map(float, fields[1:])
            target.insert(db.DBox(sign * left, bottom, sign * right, upper))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {key: float(value) for key, value in figures.items()}


def case_gds(tmp_path, name, **options):
    return write_gds(tmp_path / (name.replace(".txt", ".gds")), read_case(name), **options)


# LU.b

def test_lub_diagonal_distance(tmp_path):
    # The far corner of the N+ lies 15 um across and 20 um down from the tie's nearest corner.
    result, figures = run(case_gds(tmp_path, "rules_lub_far.txt"), "--lub")
    assert result.returncode == 0, result.stderr
    assert figures["lub_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert "over 20 um" in result.stderr


def test_lub_nwell_leaves_no_n_plus(tmp_path):
    shapes = read_case("rules_lub_far.txt") + [["31/0", "-5", "-5", "5", "5"]]
    result, figures = run(write_gds(tmp_path / "nwell.gds", shapes), "--lub")
    assert result.returncode != 0
    assert figures == {}
    assert "no N+" in result.stderr


@pytest.mark.parametrize("mirror, reverse", [(False, False), (True, True)])
def test_lub_picks_farther_area(tmp_path, mirror, reverse):
    # The N+ areas reach 12 um and 23 um from the tie, on either side and in either order.
    path = case_gds(tmp_path, "rules_lub_two.txt", mirror=mirror, reverse=reverse)
    result, figures = run(path, "--lub")
    assert result.returncode == 0, result.stderr
    assert figures["lub_worst_um"] == pytest.approx(23.0, abs=0.005)
    assert "within 20 um" not in result.stderr


def test_lub_without_tie_fails(tmp_path):
    shapes = [fields for fields in read_case("rules_lub_far.txt") if fields[0] != "14/0"]
    result, figures = run(write_gds(tmp_path / "untied.gds", shapes), "--lub")
    assert result.returncode != 0
    assert figures == {}
    assert "no substrate tie" in result.stderr


# wide-line space

@pytest.mark.parametrize("name, count", [
    ("rules_space_planted.txt", 3),
    ("rules_space_clean.txt", 0),
    ("rules_space_long.txt", 2),
])
def test_spacing_count(tmp_path, name, count):
    result, figures = run(case_gds(tmp_path, name), "--spacing")
    assert result.returncode == 0, result.stderr
    assert figures["spacing_violations"] == count


def test_spacing_names_each_rule(tmp_path):
    result, _ = run(case_gds(tmp_path, "rules_space_planted.txt"), "--spacing")
    for rule in ("M1.e", "M3.e", "TM2.bR"):
        assert rule in result.stderr
    assert "M2.e" not in result.stderr


def test_default_reports_both_rules(tmp_path):
    shapes = read_case("rules_lub_far.txt") + read_case("rules_space_planted.txt")
    result, figures = run(write_gds(tmp_path / "both.gds", shapes))
    assert result.returncode == 0, result.stderr
    assert figures == pytest.approx({"lub_worst_um": 25.0, "spacing_violations": 3}, abs=0.005)


# unreadable input

def test_missing_gds_fails(tmp_path):
    result, figures = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures == {}
    assert "no GDS" in result.stderr


@pytest.mark.parametrize("name, options", [("rules_lub_far.txt", ()), ("rules_centroid_x.txt", ("--centroid",))])
def test_garbled_gds_fails(tmp_path, name, options):
    path = case_gds(tmp_path, name)
    data = bytearray(path.read_bytes())
    data[8:40] = bytes(range(200, 232))
    path.write_bytes(bytes(data))
    result, figures = run(path, *options)
    assert result.returncode != 0
    assert figures == {}
    assert "cannot read" in result.stderr


# VSS drop

def strip_drop(port_x, units_x):
    """Largest source voltage difference on a uniform strip fed from one end, summed segment by segment."""
    ordered = sorted(units_x, key=lambda x: abs(x - port_x))
    beyond = len(ordered)
    drop = 0.0
    for near, far in zip(ordered, ordered[1:]):
        beyond -= 1
        drop += METAL2_SHEET / STRIP_WIDTH * abs(far - near) * beyond * UNIT_CURRENT
    return drop


@pytest.mark.parametrize("side, port_x", [("left", 0.5), ("right", 99.5)])
def test_vss_drop_on_strip(tmp_path, side, port_x):
    # The farthest unit is the last along x with the pin at the left, and the first with the pin at the right.
    left = port_x - 0.5
    shapes = read_case("rules_vss_strip.txt") + [
        ["10/2", str(left), "10", str(left + 1), "12"],
        ["10/25", "label", "VSS", str(port_x), "11"],
    ]
    result, figures = run(write_gds(tmp_path / f"strip_{side}.gds", shapes), "--vss-drop")
    assert result.returncode == 0, result.stderr
    expected = strip_drop(port_x, [20.25, 40.25, 90.25]) * 1e6
    assert expected == pytest.approx({"left": 9.9, "right": 13.2}[side])
    assert figures["vss_drop_uv"] == pytest.approx(expected, rel=0.02)
    assert "3 active units" in result.stderr


def test_vss_drop_off_grid(tmp_path):
    # A 0.3 um raster cuts the strip's edges and the risers, so only the covered fractions give its width.
    shapes = read_case("rules_vss_strip.txt") + LEFT_PIN
    path = write_gds(tmp_path / "strip.gds", shapes)
    result, figures = run(path, "--vss-drop", "--unit-current", 5e-6, "--grid", 0.3)
    assert result.returncode == 0, result.stderr
    assert figures["vss_drop_uv"] == pytest.approx(2 * 9.9, rel=0.01)


def test_vss_drop_counts_via_cuts(tmp_path):
    # The nearest unit reaches the strip through one Via1 cut of 9 ohm instead of a 1 um2 via (27.7 cuts).
    shapes = [["19/0", "20.155", "10.905", "20.345", "11.095"] if fields == ["19/0", "20", "10", "20.5", "12"]
              else fields for fields in read_case("rules_vss_strip.txt")]
    shapes += LEFT_PIN
    result, figures = run(write_gds(tmp_path / "cut.gds", shapes), "--vss-drop")
    assert result.returncode == 0, result.stderr
    extra = UNIT_CURRENT * 9.0 * (1 - 0.19 ** 2 / 1.0)
    rise_to_second = METAL2_SHEET / STRIP_WIDTH * 20.0 * 2 * UNIT_CURRENT
    expected = (extra - rise_to_second) * 1e6
    assert expected == pytest.approx(17.29, abs=0.01)
    assert figures["vss_drop_uv"] == pytest.approx(expected, rel=0.02)


def test_vss_drop_without_label_fails(tmp_path):
    result, figures = run(case_gds(tmp_path, "rules_vss_strip.txt"), "--vss-drop")
    assert result.returncode != 0
    assert figures == {}
    assert "no VSS label" in result.stderr


def test_vss_drop_counts_units(tmp_path):
    shapes = read_case("rules_vss_strip.txt") + LEFT_PIN
    result, figures = run(write_gds(tmp_path / "strip.gds", shapes), "--vss-drop", "--units", 4)
    assert result.returncode != 0
    assert "3 active units found, 4 expected" in result.stderr


def test_vss_drop_on_stacked_units(tmp_path):
    # Only the bottom device of each two-device stack counts, and the pin is on TopMetal1 over a via stack.
    result, figures = run(case_gds(tmp_path, "rules_vss_stack.txt"), "--vss-drop", "--units", 2)
    assert result.returncode == 0, result.stderr
    expected = METAL1_SHEET * 20.0 * UNIT_CURRENT * 1e6
    assert expected == pytest.approx(5.5)
    assert figures["vss_drop_uv"] == pytest.approx(expected, rel=0.02)


# ports against the simulated netlist

def port_case(tmp_path, ports):
    shapes = [["8/0", "0", "0", "4", "1"], ["10/0", "0", "2", "4", "3"],
              ["8/25", "label", "VSS", "1", "0.5"], ["10/25", "label", "IREF", "1", "2.5"]]
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f"* cells\n.subckt other A B\n.ends\n.subckt case {ports}\nR1 VSS IREF 1\n.ends\n")
    return write_gds(tmp_path / "ports.gds", shapes), netlist


def test_ports_match_netlist(tmp_path):
    gds, netlist = port_case(tmp_path, "IREF VSS")
    result, figures = run(gds, "--spacing", "--netlist", netlist)
    assert result.returncode == 0, result.stderr
    assert figures == {"spacing_violations": 0}
    assert "the 2 ports" in result.stderr


@pytest.mark.parametrize("ports, reason", [("IREF VSS VDD", "ports VDD have no label"),
                                           ("IREF", "labels VSS are no ports")])
def test_ports_differ_from_netlist(tmp_path, ports, reason):
    gds, netlist = port_case(tmp_path, ports)
    result, figures = run(gds, "--spacing", "--netlist", netlist)
    assert result.returncode != 0 and figures == {}
    assert reason in result.stderr


def test_netlist_without_cell_fails(tmp_path):
    gds, netlist = port_case(tmp_path, "IREF VSS")
    netlist.write_text(".subckt other A B\n.ends\n")
    result, _ = run(gds, "--spacing", "--netlist", netlist)
    assert result.returncode != 0
    assert "no subcircuit case" in result.stderr
    result, _ = run(gds, "--spacing", "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "no netlist" in result.stderr


# centroid offset

def swap_labels(shapes, first, second):
    names = {first: second, second: first}
    return [[*fields[:2], names.get(fields[2], fields[2]), *fields[3:]] if fields[1] == "label" else fields
            for fields in shapes]


def test_centroid_known_offset(tmp_path):
    # MDA lies 6 um left of and 5 um below the centroid of the two units on IREF.
    result, figures = run(case_gds(tmp_path, "rules_centroid_x.txt"), "--centroid")
    assert result.returncode == 0, result.stderr
    assert figures == {"centroid_offset_um": pytest.approx(6.0, abs=0.001)}
    assert "IREF at (10.500, 7.750), 2 units" in result.stderr
    assert "largest offset 6.0000 um, MDA from IREF" in result.stderr


@pytest.mark.parametrize("name, expected", [("rules_centroid_x.txt", 6.0), ("rules_centroid_y.txt", 8.0)])
@pytest.mark.parametrize("swapped, mirror", [(False, False), (True, True)])
def test_centroid_picks_worst_group(tmp_path, name, expected, swapped, mirror):
    # The worst offset is in x in one case and in y in the other, and the worst group is named either first or last.
    shapes = read_case(name)
    if swapped:
        shapes = swap_labels(shapes, "MDA", "MDB")
    path = write_gds(tmp_path / "centroid.gds", shapes, mirror=mirror, reverse=mirror)
    result, figures = run(path, "--centroid")
    assert result.returncode == 0, result.stderr
    assert figures["centroid_offset_um"] == pytest.approx(expected, abs=0.001)
    assert f"{'MDB' if swapped else 'MDA'} from IREF" in result.stderr


@pytest.mark.parametrize("groups, reason", [("IREF,MDA,MDB,MDC", "no unit reaches MDC"),
                                            ("IREF,MDA", "reaches MDB, which is not one of the groups")])
def test_centroid_group_mismatch_fails(tmp_path, groups, reason):
    result, figures = run(case_gds(tmp_path, "rules_centroid_x.txt"), "--centroid", "--groups", groups)
    assert result.returncode != 0
    assert figures == {}
    assert reason in result.stderr


def test_centroid_without_diode_fails(tmp_path):
    # Relabel the drains of the units on IREF, which leaves the gate labels at the left in place.
    shapes = [[*fields[:2], "MDC", *fields[3:]] if fields[1:3] == ["label", "IREF"] and float(fields[3]) > 0
              else fields for fields in read_case("rules_centroid_x.txt")]
    result, figures = run(write_gds(tmp_path / "no_diode.gds", shapes), "--centroid")
    assert result.returncode != 0
    assert figures == {}
    assert "no unit has its drain on IREF" in result.stderr
