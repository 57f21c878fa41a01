# Tests of the comparator release measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.comparator_release import measure
from measure.waves import MeasureError


def record(path, rises, en_rise=20 * NS, end=380 * NS, vdd=1.62, width=1 * NS, en_pulses=None):
    """EN high from en_rise; a 1 ns READY pulse at each time in rises."""
    time = np.arange(0, end, 0.05 * NS)
    en = logic(time, en_pulses or [(en_rise, end + 10 * NS)], high=vdd)
    ready = logic(time, [(rise, rise + width) for rise in rises], high=vdd)
    return write_dat(path, {"time": time, "ready": ready, "en": en, "vdd": np.full_like(time, vdd)})


@pytest.mark.parametrize("period_ns, count", [(5.0, 72), (10.0, 36)])
def test_steady_loop(tmp_path, period_ns, count):
    rises = 24 * NS + period_ns * NS * np.arange(count)
    result = dict(measure(record(tmp_path / "comparator_release.dat", rises)))
    assert result["decisions"] == count
    assert result["longest_gap_ns"] == pytest.approx(period_ns, abs=0.01)


def test_stuck_loop(tmp_path):
    result = dict(measure(record(tmp_path / "comparator_release.dat", [])))
    assert result["decisions"] == 0
    assert result["longest_gap_ns"] == pytest.approx(360.0, abs=0.1)


def test_loop_that_stops_before_the_end(tmp_path):
    rises = 24 * NS + 5 * NS * np.arange(20)
    result = dict(measure(record(tmp_path / "comparator_release.dat", rises)))
    assert result["decisions"] == 20
    assert result["longest_gap_ns"] == pytest.approx(380 - 119, abs=0.1)


@pytest.mark.parametrize("late", [False, True])
def test_one_long_wait_early_or_late(tmp_path, late):
    gaps = [4.0] + [5.0] * 40 + [17.0] + [5.0] * 27
    if late:
        gaps = gaps[:1] + gaps[:0:-1]
    rises = 20 * NS + NS * np.cumsum(gaps)
    result = dict(measure(record(tmp_path / "comparator_release.dat", rises)))
    assert result["decisions"] == 69
    assert result["longest_gap_ns"] == pytest.approx(17.0, abs=0.01)


def test_pulses_before_en_are_not_counted(tmp_path):
    rises = list(5 * NS + 4 * NS * np.arange(3)) + list(25 * NS + 5 * NS * np.arange(71))
    result = dict(measure(record(tmp_path / "comparator_release.dat", rises)))
    assert result["decisions"] == 71
    assert result["longest_gap_ns"] == pytest.approx(5.0, abs=0.01)


def test_en_that_rises_twice_fails(tmp_path):
    path = record(tmp_path / "comparator_release.dat", [30 * NS],
                  en_pulses=[(20 * NS, 100 * NS), (150 * NS, 400 * NS)])
    with pytest.raises(MeasureError, match="EN rises 2 times"):
        measure(path)


def test_en_that_never_rises_fails(tmp_path):
    path = record(tmp_path / "comparator_release.dat", [30 * NS], en_pulses=[(500 * NS, 600 * NS)])
    with pytest.raises(MeasureError, match="EN rises 0 times"):
        measure(path)


def test_short_record_fails(tmp_path):
    path = record(tmp_path / "comparator_release.dat", [30 * NS], end=60 * NS)
    with pytest.raises(MeasureError, match="at least 50 ns"):
        measure(path)


def test_missing_column_fails(tmp_path):
    path = record(tmp_path / "comparator_release.dat", [30 * NS])
    lines = path.read_text().splitlines()
    drop = lines[0].split().index("ready")
    text = "\n".join(" ".join(f for k, f in enumerate(line.split()) if k != drop) for line in lines)
    path.write_text(text + "\n")
    with pytest.raises(MeasureError, match="no column ready"):
        measure(path)


def test_command_line(tmp_path):
    record(tmp_path / "comparator_release.dat", 24 * NS + 6 * NS * np.arange(60))
    result = run_module("comparator_release", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["decisions"] == 60
    assert figures["longest_gap_ns"] == pytest.approx(6.0, abs=0.01)
    (tmp_path / "garbled.dat").write_text("time ready en vdd\n0 0 0 x\n")
    result = run_module("comparator_release", tmp_path / "garbled.dat")
    assert result.returncode != 0
