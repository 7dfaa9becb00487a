"""Model map"""

import sys

import numpy as np
import pytest

from tables import SCRIPTS, write_table

sys.path.insert(0, str(SCRIPTS))
import model_map  # noqa: E402
from wrdata import MeasurementError  # noqa: E402


def map_table(folder, supply, temp, planted):
    """A model sweep with one output's error planted (percent) and an edge at 0.75 V on every output."""
    drop = np.arange(0, supply + 1e-9, 0.01)
    columns = {"v-sweep": drop, "v_iref": np.full(drop.size, 0.8)}
    for output, share in model_map.OUTPUTS:
        error = -np.maximum(0.8 - drop, 0) * 0.01 + planted.get(output, 0.0) / 100
        columns[f"drop_{output}"] = drop
        columns[f"i_{output}"] = share * model_map.REFERENCE * (1 + error)
    write_table(folder / model_map.data_name("tt", supply, temp), columns)


def test_measure_finds_worst_error_and_margin(tmp_path):
    map_table(tmp_path, 3.3, -40.0, {"isnk5": -0.002})
    volts, error, error_output, margin, margin_output = model_map.measure(tmp_path, "tt", 3.3, -40.0)
    assert volts == pytest.approx(0.8)
    assert error == pytest.approx(0.002, rel=1e-6)
    assert error_output == "isnk5"

    # the planted error brings the edge of ISNK5 2 mV closer to its window
    assert margin == pytest.approx(648, abs=0.1)
    assert margin_output == "isnk5"


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        model_map.measure(tmp_path, "tt", 3.3, 27.0)
