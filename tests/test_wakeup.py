# Tests of the wake-up measurement

import pytest

from conftest import NS, printed_figures, run_module, strobed_codes
from measure.waves import MeasureError
from measure.wakeup import measure

BITS = [f"dout{k}" for k in range(9, -1, -1)]


def record(path, codes, release=300 * NS, first=700 * NS, pd_pulses=((0, 100 * NS),), vdd=1.8):
    """PD high until release; strobes every 100 ns from first, each with its code."""
    return strobed_codes(path, codes, list(pd_pulses) + [(150 * NS, release)], first, vdd)


def test_first_code_time_and_error(tmp_path):
    codes = [515, 530, 519, 521, 520, 522, 520, 523]
    result = dict(measure(record(tmp_path / "wakeup.dat", codes)))
    assert result["first_code_ns"] == pytest.approx(400.0, abs=0.01)
    assert result["first_code_error_lsb"] == pytest.approx(6.0)


@pytest.mark.parametrize("first, error", [(530, 9.0), (512, 9.0), (521, 0.0)])
def test_error_is_a_magnitude(tmp_path, first, error):
    codes = [first, 700, 100, 520, 522, 520, 523]
    result = dict(measure(record(tmp_path / "wakeup.dat", codes)))
    assert result["first_code_error_lsb"] == pytest.approx(error)


def test_time_counts_from_the_last_release(tmp_path):
    codes = [520] * 8
    result = dict(measure(record(tmp_path / "wakeup.dat", codes, release=450 * NS, first=820 * NS)))
    assert result["first_code_ns"] == pytest.approx(370.0, abs=0.01)


def test_codes_read_at_the_lower_supply(tmp_path):
    codes = [1023, 0, 1021, 1023, 1022, 1023, 1023]
    result = dict(measure(record(tmp_path / "wakeup.dat", codes, vdd=1.62)))
    assert result["first_code_error_lsb"] == pytest.approx(0.0)


def test_too_few_strobes_fail(tmp_path):
    with pytest.raises(MeasureError, match="at least 6"):
        measure(record(tmp_path / "wakeup.dat", [520] * 5))


def test_pd_that_never_falls_fails(tmp_path):
    path = record(tmp_path / "wakeup.dat", [520] * 8)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("pd")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "1.8"
        rows.append(" ".join(fields))
    path.write_text(lines[0] + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="PD never falls"):
        measure(path)


def test_command_line(tmp_path):
    record(tmp_path / "wakeup.dat", [515, 530, 519, 521, 520, 522, 520, 523])
    result = run_module("wakeup", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures == pytest.approx({"first_code_ns": 400.0, "first_code_error_lsb": 6.0}, abs=0.01)
    result = run_module("wakeup", tmp_path / "missing.dat")
    assert result.returncode != 0
    assert "no data file" in result.stderr


def test_wake_after_interrupted_conversion(tmp_path):
    # strobes every 100 ns from 700 ns; PD high again from 1250 to 1350 ns
    codes = [515, 530, 519, 521, 520, 522, 999, 524, 520, 520]
    path = strobed_codes(tmp_path / "wakeup.dat", codes, [(150 * NS, 300 * NS), (1250 * NS, 1350 * NS)], 700 * NS)
    result = dict(measure(path))
    assert result["first_code_ns"] == pytest.approx(400.0, abs=0.01)
    assert result["first_code_error_lsb"] == pytest.approx(5.5)
    assert result["search_first_code_ns"] == pytest.approx(50.0, abs=0.01)
    assert result["search_first_code_error_lsb"] == pytest.approx(3.5)


def test_release_without_strobes_is_not_a_wake(tmp_path):
    codes = [520] * 8
    path = strobed_codes(tmp_path / "wakeup.dat", codes, [(100 * NS, 200 * NS), (250 * NS, 300 * NS)], 700 * NS)
    result = dict(measure(path))
    assert result["first_code_ns"] == pytest.approx(400.0, abs=0.01)
    assert "search_first_code_ns" not in result
