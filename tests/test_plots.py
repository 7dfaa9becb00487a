"""Datasheet plots"""

import sys

import numpy as np
import pytest

from tables import SCRIPTS, run_script, write_table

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


def write_event(run, bench, time):
    # outputs that ramp to their final values by 5 us
    outputs = [output for output, _, _ in plots.OUTPUTS]
    finals = {f"i_{output}": 1e-5 * (1 + index) for index, output in enumerate(outputs)}
    run.mkdir(parents=True)
    write_table(run / f"{bench}_final.dat", finals)
    shape = np.minimum(time / 5e-6, 1)
    write_table(run / f"{bench}_event.dat", {"time": time, **{name: value * shape for name, value in finals.items()}})


def test_startup_reads_each_event_bench(tmp_path):
    time = np.linspace(0, 40e-6, 81)
    for bench in ("startup", "enable"):
        write_event(tmp_path / bench / "tt", bench, time)
    plots.startup(tmp_path, tmp_path)
    assert (tmp_path / "startup.png").stat().st_size > 0

    # the EN cycle's record in the start-up bench's folder, as one bench held it, must fail
    (tmp_path / "enable" / "tt" / "enable_event.dat").rename(tmp_path / "startup" / "tt" / "startup_enable.dat")
    with pytest.raises(MeasurementError, match="enable_event.dat"):
        plots.startup(tmp_path, tmp_path)


def test_isolation_reads_each_event_bench_at_every_corner(tmp_path):
    time = np.linspace(0, 26e-6, 53)
    for bench in ("sink_switch", "starve"):
        for corner in plots.CORNERS:
            write_event(tmp_path / bench / corner, bench, time)
    plots.isolation(tmp_path, tmp_path)
    assert (tmp_path / "isolation.png").stat().st_size > 0

    # a corner missing from one event bench must fail
    for path in (tmp_path / "starve" / "fast").iterdir():
        path.unlink()
    (tmp_path / "starve" / "fast").rmdir()
    with pytest.raises(MeasurementError, match="no run folder .*starve/fast"):
        plots.isolation(tmp_path, tmp_path)
