# Tests of the stage-1 DAC settling measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.dac_settle import measure
from measure.waves import MeasureError

VDD = 1.8
RAMP = 0.1 * NS
SAMPLING = [10 * NS, 60 * NS]
PERIOD = 4 * NS
DELAY = 2 * NS


def clock_times(decisions=5):
    """Nominal clock edges: the first 3 ns after each sampling edge, then one every PERIOD."""
    return [edge + 3 * NS + k * PERIOD for edge in SAMPLING for k in range(decisions)]


def record(path, steps, decisions=5, kick=0.0):
    """steps: (amplitude, tau) of the DAC step that starts DELAY before each clock."""
    time = np.arange(0, 90 * NS, 0.01 * NS)
    clocks = clock_times(decisions)
    top = np.zeros_like(time)
    for clock, (amplitude, tau) in zip(clocks, steps):
        start = clock - DELAY
        elapsed = np.maximum(time - start, 0)
        top += np.where(time < start, 0.0, amplitude * (1 - np.exp(-elapsed / tau)))
        # comparator kickback just after the clock, which must not count
        top += kick * np.exp(-np.maximum(time - clock - 0.1 * NS, 0) / (0.2 * NS)) * (time > clock + 0.1 * NS)
    columns = {
        "time": time,
        "top": top,
        "clkc1": logic(time, [(clock, clock + 1.5 * NS) for clock in clocks], high=VDD, ramp=RAMP),
        "top1": VDD - logic(time, [(edge, edge + 30 * NS) for edge in SAMPLING], high=VDD, ramp=RAMP),
        "vdd": np.full_like(time, VDD),
    }
    return write_dat(path, columns)


def expected_mv(amplitude, tau):
    """Movement of a step in the 0.5 ns before a clock taken at a tenth of VDD."""
    clock = DELAY - 0.4 * RAMP
    return 1e3 * abs(amplitude) * (np.exp(-(clock - 0.5 * NS) / tau) - np.exp(-clock / tau))


def fast(count=10):
    return [(0.2, 0.1 * NS)] * count


def test_slow_step_gives_its_tail(tmp_path):
    steps = fast()
    steps[3] = (0.2, 0.5 * NS)
    result = dict(measure(record(tmp_path / "dac_settle.dat", steps)))
    assert result["movement_mv"] == pytest.approx(expected_mv(0.2, 0.5 * NS), rel=0.01)
    assert result["clocks"] == 10


def test_falling_step_counts_as_much(tmp_path):
    steps = fast()
    steps[3] = (-0.2, 0.5 * NS)
    result = dict(measure(record(tmp_path / "dac_settle.dat", steps)))
    assert result["movement_mv"] == pytest.approx(expected_mv(0.2, 0.5 * NS), rel=0.01)


@pytest.mark.parametrize("first, second", [(0.5, 0.3), (0.3, 0.5)])
def test_worst_clock_in_either_search(tmp_path, first, second):
    steps = fast()
    steps[2] = (0.1, first * NS)
    steps[7] = (0.1, second * NS)
    result = dict(measure(record(tmp_path / "dac_settle.dat", steps)))
    assert result["movement_mv"] == pytest.approx(expected_mv(0.1, 0.5 * NS), rel=0.01)


def test_kickback_after_the_clock_is_left_out(tmp_path):
    result = dict(measure(record(tmp_path / "dac_settle.dat", fast(), kick=0.02)))
    assert result["movement_mv"] == pytest.approx(expected_mv(0.2, 0.1 * NS), abs=1e-6)
    assert result["movement_mv"] < 1e-3


def test_short_search_fails(tmp_path):
    path = record(tmp_path / "dac_settle.dat", fast(8), decisions=4)
    with pytest.raises(MeasureError, match="has 4 comparator clocks"):
        measure(path)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "dac_settle.dat", fast())
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("clkc1", "clock")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="no column clkc1"):
        measure(path)


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path / "dac_settle.dat", fast())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="line 41"):
        measure(path)


def test_command_line(tmp_path):
    steps = fast()
    steps[3] = (0.2, 0.5 * NS)
    record(tmp_path / "dac_settle.dat", steps)
    done = run_module("dac_settle", signoff_dir=tmp_path)
    assert done.returncode == 0, done.stderr
    figures = printed_figures(done.stdout)
    assert figures["movement_mv"] == pytest.approx(expected_mv(0.2, 0.5 * NS), rel=0.01)
    assert run_module("dac_settle", tmp_path / "absent.dat").returncode != 0
