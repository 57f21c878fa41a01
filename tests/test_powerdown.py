# Tests of the power-down current measurement

import numpy as np
import pytest

from conftest import NS, printed_figures, run_module, write_dat
from measure.powerdown import measure
from measure.waves import MeasureError


def record(path, span=1000 * NS, currents=None):
    time = np.arange(0, span, 0.5 * NS)
    end = time[-1]
    currents = currents or {"ivdd": 1e-6, "ivrefp": -0.3e-6, "ivrefn": 0.2e-6, "ivcm": -0.05e-6}
    columns = {"time": time}
    for name, value in currents.items():
        columns[name] = np.where(time < end - 250 * NS, 40e-6, value)
    return columns, write_dat(path, columns)


def test_sum_of_magnitudes(tmp_path):
    _, path = record(tmp_path / "powerdown.dat")
    result = dict(measure(path))
    assert result["current_ua"] == pytest.approx(1.55, abs=1e-6)


def test_only_the_last_200_ns_count(tmp_path):
    columns, path = record(tmp_path / "powerdown.dat")
    time = columns["time"]
    columns["ivdd"] = np.where(time > time[-1] - 100 * NS, 3e-6, columns["ivdd"])
    write_dat(path, columns)
    result = dict(measure(path))
    assert result["current_ua"] == pytest.approx(2.0 + 0.3 + 0.2 + 0.05, abs=0.01)


@pytest.mark.parametrize("name", ["ivdd", "ivrefp", "ivrefn", "ivcm"])
def test_every_source_counts(tmp_path, name):
    currents = {"ivdd": 0.0, "ivrefp": 0.0, "ivrefn": 0.0, "ivcm": 0.0}
    currents[name] = -0.7e-6
    _, path = record(tmp_path / "powerdown.dat", currents=currents)
    result = dict(measure(path))
    assert result["current_ua"] == pytest.approx(0.7, abs=1e-6)


def test_short_record_fails(tmp_path):
    _, path = record(tmp_path / "powerdown.dat", span=150 * NS)
    with pytest.raises(MeasureError, match="shorter"):
        measure(path)


def test_command_line(tmp_path):
    _, path = record(tmp_path / "powerdown.dat")
    result = run_module("powerdown", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["current_ua"] == pytest.approx(1.55, abs=1e-6)
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("ivcm", "ivx")] + lines[1:]) + "\n")
    result = run_module("powerdown", path)
    assert result.returncode != 0
    assert "ivcm" in result.stderr
