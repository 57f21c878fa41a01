# Tests of the gate-oxide stress measurement

import numpy as np
import pytest

from conftest import NS, ROOT, run_module, write_dat
from measure.oxide_stress import stress
from measure.waves import MeasureError

DEVICES = ROOT / "tests" / "cases" / "oxide_stress_devices.txt"
VCM = 0.8
PLATE = 0.4


def triangle(time, centre, peak, half=1 * NS):
    """Pulse from 0 V that rises linearly to peak at centre and falls back over half."""
    return peak * np.clip(1 - np.abs(time - centre) / half, 0, None)


def record(path, first=2.8, second=2.6):
    time = np.linspace(0, 200 * NS, 20001)
    columns = {
        "time": time,
        "v(ga)": triangle(time, 30 * NS, first),
        "v(gb)": triangle(time, 60 * NS, second),
        "v(da)": np.full_like(time, PLATE),
        "v(db)": np.full_like(time, PLATE),
        "v(vcm)": np.full_like(time, VCM),
        "v(vdd)": np.full_like(time, 1.7),
        "v(cbp)": triangle(time, 80 * NS, 2.5),
        "v(gr)": triangle(time, 30 * NS, 2.8) + triangle(time, 130 * NS, 2.8),
    }
    return write_dat(path, columns)


def width_above(peak, level):
    """Time a triangle of peak above PLATE spends more than level above PLATE."""
    return 2 * NS * max(0.0, 1 - (level + PLATE) / peak)


def by_class(results):
    return {entry["class"]: entry for entry in results}


def test_peaks_and_time_above(tmp_path):
    switch = by_class(stress(record(tmp_path / "oxide.dat"), DEVICES))["switch"]
    assert switch["devices"] == 2
    assert switch["vgd"][0] == pytest.approx(2.8 - PLATE, abs=1e-6)
    assert switch["vgs"][0] == pytest.approx(2.8 - VCM, abs=1e-6)
    assert switch["vgb"][0] == pytest.approx(2.8, abs=1e-6)
    assert switch["vgd"][2] == pytest.approx(30 * NS, abs=0.02 * NS)
    assert switch["above"][1.8][0] == pytest.approx(width_above(2.8, 1.8), rel=1e-3)
    assert switch["above"][1.95][0] == pytest.approx(width_above(2.8, 1.95), rel=1e-3)


@pytest.mark.parametrize("first, second, worst", [(2.8, 2.6, "xa"), (2.6, 2.8, "xb")])
def test_worst_device_in_either_order(tmp_path, first, second, worst):
    switch = by_class(stress(record(tmp_path / "oxide.dat", first, second), DEVICES))["switch"]
    assert switch["vgd"][0] == pytest.approx(2.8 - PLATE, abs=1e-6)
    assert switch["vgd"][1] == worst
    assert switch["above"][1.8][1] == worst
    assert switch["above"][1.8][0] == pytest.approx(width_above(2.8, 1.8), rel=1e-3)


def test_gate_below_source_counts(tmp_path):
    booster = by_class(stress(record(tmp_path / "oxide.dat"), DEVICES))["booster"]
    assert booster["vgs"][0] == pytest.approx(2.5, abs=1e-6)
    assert booster["vgd"][0] == pytest.approx(1.7, abs=1e-6)
    assert booster["above"][1.95][0] == pytest.approx(2 * NS * (1 - 1.95 / 2.5), rel=1e-3)


def test_time_is_per_conversion(tmp_path):
    path = record(tmp_path / "oxide.dat")
    once = 2 * NS * (1 - (1.8 + VCM) / 2.8)
    single = by_class(stress(path, DEVICES, period=100 * NS))["repeat"]
    double = by_class(stress(path, DEVICES, period=200 * NS))["repeat"]
    assert single["above"][1.8][0] == pytest.approx(once, rel=1e-3)
    assert double["above"][1.8][0] == pytest.approx(2 * once, rel=1e-3)


def test_command_prints_each_class(tmp_path):
    result = run_module("oxide_stress", record(tmp_path / "oxide.dat"), DEVICES)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[1:4]]
    assert [row[0] for row in rows] == ["switch", "booster", "repeat"]
    assert float(rows[0][4]) == pytest.approx(2.4, abs=1e-3)


def test_missing_data_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data file"):
        stress(tmp_path / "absent.dat", DEVICES)
    result = run_module("oxide_stress", tmp_path / "absent.dat", DEVICES)
    assert result.returncode == 1


def test_garbled_data_fails(tmp_path):
    path = record(tmp_path / "oxide.dat")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[3], "nan?", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        stress(path, DEVICES)


def test_node_missing_from_data_fails(tmp_path):
    path = record(tmp_path / "oxide.dat")
    table = tmp_path / "devices.txt"
    table.write_text("switch nfet_01v8 xz gz da vcm 0\n")
    with pytest.raises(MeasureError, match="no column for node gz"):
        stress(path, table)


def test_garbled_table_fails(tmp_path):
    path = record(tmp_path / "oxide.dat")
    table = tmp_path / "devices.txt"
    table.write_text("switch nfet_01v8 xa ga da vcm\n")
    with pytest.raises(MeasureError, match="line 1 has 6 fields"):
        stress(path, table)
    with pytest.raises(MeasureError, match="no device table"):
        stress(path, tmp_path / "absent.txt")
