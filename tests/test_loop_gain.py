"""Loop gain script"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "loop_gain.py"


def run(*paths, positions="0"):
    """Run on tables named loop_NAME_POSITION.dat in one folder, naming every loop in the given order."""
    loops = []
    for path in paths:
        name = path.name[len("loop_"):].rsplit("_", 1)[0]
        if name not in loops:
            loops.append(name)
    args = ["--dir", paths[0].parent, "--loops", ",".join(loops), "--positions", positions]
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = []
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures.append((name, float(value)))
    return result, figures


def values(figures, name):
    return [value for known, value in figures if known == name]


def write_loop(path, gain, poles, start=10.0, stop=1e8, per_decade=10):
    frequency = np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)
    return_ratio = np.full(frequency.shape, gain, dtype=complex)
    for pole in poles:
        return_ratio /= 1 + 1j * frequency / pole
    lines = [" frequency       t_re            t_im"]
    lines += [f" {f: .8e} {t.real: .8e} {t.imag: .8e}" for f, t in zip(frequency, return_ratio)]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_pole_answer(gain, first, second):
    # Solve (1 + x/f1^2)(1 + x/f2^2) = A0^2 for x = f^2.
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    return margin, ugf


def test_two_pole_margin(tmp_path):
    path = write_loop(tmp_path / "loop_up_0.dat", 1000, [1e3, 1.5e6])
    margin, ugf = two_pole_answer(1000, 1e3, 1.5e6)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures] == ["pm_deg", "ugf_hz", "dc_gain_db"]
    assert values(figures, "pm_deg")[0] == pytest.approx(margin, abs=0.5)
    assert values(figures, "ugf_hz")[0] == pytest.approx(ugf, rel=0.01)
    assert values(figures, "dc_gain_db")[0] == pytest.approx(60 - 10 * math.log10(1 + 1e-4), abs=1e-3)
    assert "loop_up_0.dat" in result.stderr


@pytest.mark.parametrize("order", ["good first", "poor first"])
def test_one_margin_per_file_in_order(tmp_path, order):
    good = write_loop(tmp_path / "loop_good_0.dat", 1000, [1e3, 1.5e6])
    poor = write_loop(tmp_path / "loop_poor_0.dat", 3000, [1e3, 0.4e6])
    files = [good, poor] if order == "good first" else [poor, good]
    expected = [two_pole_answer(1000, 1e3, 1.5e6)[0], two_pole_answer(3000, 1e3, 0.4e6)[0]]
    if order == "poor first":
        expected.reverse()
    result, figures = run(*files)
    assert result.returncode == 0, result.stderr
    assert values(figures, "pm_deg") == pytest.approx(expected, abs=0.5)
    assert len(values(figures, "ugf_hz")) == 2 and len(values(figures, "dc_gain_db")) == 2


def test_phase_unwrapped_past_180(tmp_path):
    # Three equal poles put the phase past -180 degrees before unity gain, so the margin is negative.
    path = write_loop(tmp_path / "loop_up_0.dat", 100, [1e4, 1e4, 1e4], per_decade=20)
    corner = math.sqrt(100 ** (2 / 3) - 1)
    margin = 180 - 3 * math.degrees(math.atan(corner))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert values(figures, "pm_deg")[0] == pytest.approx(margin, abs=0.5)
    assert values(figures, "ugf_hz")[0] == pytest.approx(corner * 1e4, rel=0.01)


def fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    message = [line for line in result.stderr.splitlines() if "FAIL" in line]
    assert len(message) == 1 and reason in message[0], result.stderr


def test_fails_on_positive_feedback(tmp_path):
    fails(run(write_loop(tmp_path / "loop_up_0.dat", -1000, [1e3, 1.5e6]))[0], "positive")


def test_fails_without_gain(tmp_path):
    fails(run(write_loop(tmp_path / "loop_up_0.dat", 0.9, [1e3]))[0], "no gain")


def test_fails_without_crossing(tmp_path):
    fails(run(write_loop(tmp_path / "loop_up_0.dat", 1000, [1e3, 1.5e6], stop=1e5))[0], "stays above 1")


def test_fails_on_second_file(tmp_path):
    good = write_loop(tmp_path / "loop_good_0.dat", 1000, [1e3, 1.5e6])
    bad = write_loop(tmp_path / "loop_bad_0.dat", 1000, [1e3, 1.5e6], stop=1e5)
    fails(run(good, bad)[0], "loop_bad_0.dat")


def test_fails_on_garbled_input(tmp_path):
    path = write_loop(tmp_path / "loop_up_0.dat", 1000, [1e3, 1.5e6])
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:30]
    path.write_text("\n".join(lines) + "\n")
    fails(run(path)[0], "line 6")

    path = write_loop(tmp_path / "loop_renamed_0.dat", 1000, [1e3, 1.5e6])
    path.write_text(path.read_text().replace("t_im", "t_imag"))
    fails(run(path)[0], "no column t_im")

    fails(run(tmp_path / "loop_absent_0.dat")[0], "loop_absent_0.dat")


def test_fails_on_unsorted_frequency(tmp_path):
    path = write_loop(tmp_path / "loop_up_0.dat", 1000, [1e3, 1.5e6])
    lines = path.read_text().splitlines()
    lines[3], lines[4] = lines[4], lines[3]
    path.write_text("\n".join(lines) + "\n")
    fails(run(path)[0], "rising")


@pytest.mark.parametrize("missing", ["loop_g1_0.5.dat", "loop_g3_0.dat"])
def test_fails_on_missing_loop_file(tmp_path, missing):
    # Every loop at every position is named, so one table short must fail rather than lower the count.
    paths = []
    for loop in ("g1", "g3"):
        for position in ("0", "0.5"):
            paths.append(write_loop(tmp_path / f"loop_{loop}_{position}.dat", 1000, [1e3, 1.5e6]))
    result, figures = run(*paths, positions="0,0.5")
    assert result.returncode == 0, result.stderr
    assert len(values(figures, "pm_deg")) == 4
    (tmp_path / missing).unlink()
    fails(run(*paths, positions="0,0.5")[0], f"no table {missing}")
