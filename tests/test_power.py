# Tests of the active power measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.power import measure
from measure.waves import MeasureError

PERIOD = 100 * NS


def record(path, conversions=6, base=0.5e-3, pulse=2e-3, pulse_width=10 * NS):
    """Sampling edges at 100, 200, ... ns; power is base plus a pulse 30 ns into each conversion."""
    edges = PERIOD * np.arange(1, conversions + 1)
    time = np.arange(0, edges[-1] + 60 * NS, 0.1 * NS)
    top1 = logic(time, [(edge - 25 * NS, edge) for edge in edges])
    power = np.full_like(time, base)
    for edge in edges[1:-1]:
        power = np.where((time >= edge + 30 * NS) & (time < edge + 30 * NS + pulse_width), base + pulse, power)

    # Wake-up surge before the second sampling edge, inside its tracking phase
    power = np.where((time >= edges[1] - 20 * NS) & (time < edges[1] - 5 * NS), 50e-3, power)
    power = np.where(time < edges[0], 80e-3, power)

    # Tail after the last sampling edge
    power = np.where(time > edges[-1] + 5 * NS, 30e-3, power)
    return write_dat(path, {"time": time, "top1": top1, "pwr": power})


def test_mean_over_whole_conversions(tmp_path):
    result = dict(measure(record(tmp_path / "power.dat")))
    assert result["analog_mw"] == pytest.approx(0.5 + 2.0 * 10 / 100, abs=2e-3)


@pytest.mark.parametrize("pulse, expected", [(1e-3, 0.6), (4e-3, 0.9)])
def test_power_scales_with_the_pulse(tmp_path, pulse, expected):
    result = dict(measure(record(tmp_path / "power.dat", pulse=pulse)))
    assert result["analog_mw"] == pytest.approx(expected, abs=2e-3)


def test_too_few_sampling_edges_fail(tmp_path):
    with pytest.raises(MeasureError, match="sampling edges"):
        measure(record(tmp_path / "power.dat", conversions=2))


def test_command_line(tmp_path):
    record(tmp_path / "power.dat")
    result = run_module("power", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["analog_mw"] == pytest.approx(0.7, abs=2e-3)


def test_command_line_fails_on_garbled_data(tmp_path):
    path = record(tmp_path / "power.dat")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_module("power", path)
    assert result.returncode != 0
    assert "line 101" in result.stderr
