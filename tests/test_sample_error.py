# Tests of the stage-1 sampling error measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.sample_error import measure
from measure.waves import MeasureError

VDD = 1.8
GAIN = 0.85
FIRST_CLOCK = 3 * NS


def record(path, inputs, errors=None):
    """One conversion every 100 ns; errors[k] is added to the top plates of conversion k."""
    errors = errors or [0.0] * len(inputs)
    edges = [10 * NS + 100 * NS * k for k in range(len(inputs))]
    time = np.arange(0, edges[-1] + 20 * NS, 0.02 * NS)

    # Input changes halfway between sampling edges
    vsrc = np.full_like(time, inputs[0])
    for edge, level in zip(edges[1:], inputs[1:]):
        vsrc = np.where(time >= edge - 50 * NS, level, vsrc)

    # Top plates carry -GAIN * Vin from each clock on, plus the conversion's error
    top = np.zeros_like(time)
    for edge, level, error in zip(edges, inputs, errors):
        top = np.where(time >= edge + 1 * NS, -GAIN * level + error, top)
    clocks = [(edge + FIRST_CLOCK + k * 4 * NS, edge + FIRST_CLOCK + k * 4 * NS + 1.5 * NS) for edge in edges for k in range(5)]
    columns = {
        "time": time,
        "vsrc": vsrc,
        "top": top,
        "clkc1": logic(time, clocks, high=VDD, ramp=0.05 * NS),
        "top1": VDD - logic(time, [(edge, edge + 70 * NS) for edge in edges], high=VDD, ramp=0.05 * NS),
        "vdd": np.full_like(time, VDD),
    }
    return write_dat(path, columns)


@pytest.mark.parametrize("error", [0.5e-3, -0.5e-3])
def test_step_error_is_referred_to_the_input(tmp_path, error):
    path = record(tmp_path / "sample_error.dat", [-0.78, 0.78, 0.78], [0.0, error, 0.0])
    result = dict(measure(path))
    assert result["error_mv"] == pytest.approx(0.5 / GAIN, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.9e-3), (0.9e-3, 0.3e-3)])
def test_worst_step_in_either_order(tmp_path, first, second):
    inputs = [-0.78, 0.78, 0.78, -0.78, -0.78]
    path = record(tmp_path / "sample_error.dat", inputs, [0.0, first, 0.0, second, 0.0])
    result = dict(measure(path))
    assert result["error_mv"] == pytest.approx(0.9 / GAIN, rel=1e-3)


def test_settled_input_gives_zero(tmp_path):
    result = dict(measure(record(tmp_path / "sample_error.dat", [-0.78, 0.78, 0.78])))
    assert result["error_mv"] == pytest.approx(0.0, abs=1e-9)


def test_no_settled_conversion_fails(tmp_path):
    path = record(tmp_path / "sample_error.dat", [-0.78, 0.78, -0.78])
    with pytest.raises(MeasureError, match="no settled conversion"):
        measure(path)


def test_no_step_fails(tmp_path):
    path = record(tmp_path / "sample_error.dat", [0.78, 0.78, 0.78])
    with pytest.raises(MeasureError, match="no conversion follows an input step"):
        measure(path)


def test_two_conversions_fail(tmp_path):
    path = record(tmp_path / "sample_error.dat", [-0.78, 0.78])
    with pytest.raises(MeasureError, match="at least 3 are needed"):
        measure(path)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "sample_error.dat", [-0.78, 0.78, 0.78])
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("vsrc", "vin ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column vsrc"):
        measure(path)


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path / "sample_error.dat", [-0.78, 0.78, 0.78])
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 11"):
        measure(path)


def test_command_line(tmp_path):
    record(tmp_path / "sample_error.dat", [-0.78, 0.78, 0.78], [0.0, 0.4e-3, 0.0])
    done = run_module("sample_error", signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed_figures(done.stdout)["error_mv"] == pytest.approx(0.4 / GAIN, rel=1e-3)
    assert run_module("sample_error", tmp_path / "absent.dat").returncode != 0
