"""Datasheet plots"""

import sys

import numpy as np
import pytest

from tables import SCRIPTS, run_script

sys.path.insert(0, str(SCRIPTS))
import plots  # noqa: E402
from wrdata import MeasurementError  # noqa: E402

NAMES = ("err_2p5_pct", "err_5_pct", "err_10_pct", "err_snk20_pct", "err_src20_pct")


def write_samples(spec, values):
    for index, value in enumerate(values, start=1):
        sample = spec / "match" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        lines = [f"{name} = {value * (1 + position):.6g}" for position, name in enumerate(NAMES)]
        (sample / "run.log").write_text("ngspice output\n" + "\n".join(lines) + "\n")


def test_sigma_of_each_output(tmp_path):
    values = [0.1, -0.3, 0.2, 0.4]
    write_samples(tmp_path, values)
    sigmas = plots.mismatch(tmp_path, tmp_path)
    print(sigmas)
    for position, name in enumerate(NAMES):
        assert sigmas[name] == pytest.approx(np.std(values, ddof=1) * (1 + position), rel=1e-5)
    assert (tmp_path / "mismatch_2p5.png").stat().st_size > 0


def test_sample_without_figure_fails(tmp_path):
    write_samples(tmp_path, [0.1, 0.2])
    log = tmp_path / "match" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("err_5_pct", "err_5pct"))
    with pytest.raises(MeasurementError, match="0 values of err_5_pct"):
        plots.mismatch(tmp_path, tmp_path)


def test_missing_run_fails(tmp_path):
    result, figures = run_script("plots.py", tmp_path / "absent", "--model-map", tmp_path / "map.txt",
                                 "--out", tmp_path / "plots")
    assert result.returncode != 0 and not figures
    assert "no run folder" in result.stderr


def test_model_map_rows(tmp_path):
    lines = ["# header", "corner   vdd_v  temp_c  model_iref_v  model_err_pct  at  model_margin_mv  at  status"]
    for corner in plots.CORNERS:
        for vdd in ("2.70", "3.60"):
            for temp in ("-40", "125"):
                lines.append(f"{corner} {vdd} {temp} 0.80 0.00012 isnk2p5 610.0 isnk2p5 met")
    path = tmp_path / "map.txt"
    path.write_text("\n".join(lines) + "\n")
    plots.model_map(path, tmp_path)
    assert (tmp_path / "model_map.png").stat().st_size > 0

    # a corner without rows must fail
    path.write_text("\n".join(line for line in lines if not line.startswith("fast")) + "\n")
    with pytest.raises(MeasurementError, match="no rows at fast"):
        plots.model_map(path, tmp_path)
