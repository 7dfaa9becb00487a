"""wrdata reader"""

import pathlib
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parents[1] / "scripts"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

import wrdata  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_reads_ngspice_table():
    table = wrdata.read(CASES / "loop_example.txt")
    assert table.names == ["frequency", "t_re", "t_im"]
    assert len(table) == 3
    assert table.scale[1] == pytest.approx(3162.27766)
    assert table.column("T_IM")[0] == pytest.approx(-6.28293727e-03)
    assert table.column("t_re")[2] == pytest.approx(0.996067682)


def test_skips_blank_lines(tmp_path):
    path = write(tmp_path / "blank.txt", " time v(out)\n\n 0 1\n\n 1e-6 2\n")
    assert list(wrdata.read(path).column("v(out)")) == [1.0, 2.0]


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    (" 0 1\n 1 2\n", "header"),
    (" time vdd\n", "rows"),
    (" time vdd\n 0 1\n 1e-6 abc\n", "line 3"),
    (" time vdd\n 0 1\n 1e-6\n", "fields"),
    (" time vdd\n 0 1\n 1e-6 1 2\n", "fields"),
    (" time vdd\n 0 nan\n", "finite"),
    (" time vdd\n 0 -inf\n", "finite"),
])
def test_rejects_garbled(tmp_path, text, reason):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(wrdata.MeasurementError, match=reason):
        wrdata.read(path)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(wrdata.MeasurementError, match="cannot read"):
        wrdata.read(tmp_path / "absent.txt")


def test_rejects_missing_and_repeated_columns(tmp_path):
    path = write(tmp_path / "complex.txt", " frequency v(out) v(out)\n 1e3 1 0\n")
    table = wrdata.read(path)
    with pytest.raises(wrdata.MeasurementError, match="no column t_re"):
        table.column("t_re")
    with pytest.raises(wrdata.MeasurementError, match="2 times"):
        table.column("v(out)")


def test_report_refuses_undefined(capsys):
    with pytest.raises(wrdata.MeasurementError, match="undefined"):
        wrdata.report([("pm_deg", 60.0), ("ugf_hz", float("nan"))])
    assert capsys.readouterr().out == ""
    wrdata.report([("pm_deg", 61.25)])
    assert capsys.readouterr().out == "pm_deg = 61.25\n"
