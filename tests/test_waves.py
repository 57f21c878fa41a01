# Tests of the waveform reader and edge helpers

import numpy as np
import pytest

from conftest import NS, logic, run_module, write_dat
from measure.waves import (
    MeasureError,
    crossings,
    edges,
    last_outside,
    mean_over,
    pulses,
    read,
    value_at,
)


def simple_columns(points=20):
    time = np.arange(points) * NS
    return {"time": time, "a": np.linspace(0, 1, points), "b": np.linspace(2, 3, points)}


def test_read_round_trip(tmp_path):
    columns = simple_columns()
    waves = read(write_dat(tmp_path / "x.dat", columns), ["a", "b"])
    assert set(waves) == {"time", "a", "b"}
    for name, values in columns.items():
        np.testing.assert_allclose(waves[name], values, rtol=1e-8)


def test_read_matches_names_regardless_of_case_and_order(tmp_path):
    path = tmp_path / "x.dat"
    columns = simple_columns()
    write_dat(path, {"TIME": columns["time"], "B": columns["b"], "A": columns["a"]})
    waves = read(path, ["a", "b"])
    np.testing.assert_allclose(waves["a"], columns["a"], rtol=1e-8)
    np.testing.assert_allclose(waves["b"], columns["b"], rtol=1e-8)


def garble(path, line_number, text):
    lines = path.read_text().splitlines()
    lines[line_number - 1] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "damage, message",
    [
        (lambda p: garble(p, 5, " 3.0e-09 abc 2.1"), "non-numeric"),
        (lambda p: garble(p, 5, " 3.0e-09 0.1"), "fields"),
        (lambda p: garble(p, 5, " 3.0e-09 0.1 2.1 7.0"), "fields"),
        (lambda p: garble(p, 5, " 1.0e-09 0.1 2.1"), "does not increase"),
        (lambda p: garble(p, 5, " 2.0e-09 0.1 2.1"), "does not increase"),
        (lambda p: garble(p, 5, " 3.0e-09 nan 2.1"), "not finite"),
        (lambda p: garble(p, 1, " time a a"), "repeats"),
        (lambda p: garble(p, 1, " 0.0 1.0 2.0"), "header"),
        (lambda p: garble(p, 1, " a time b"), "time column"),
        (lambda p: p.write_text(""), "empty"),
        (lambda p: p.write_text("\n".join(p.read_text().splitlines()[:5]) + "\n"), "points"),
    ],
)
def test_read_rejects_garbled_data(tmp_path, damage, message):
    path = write_dat(tmp_path / "x.dat", simple_columns())
    damage(path)
    with pytest.raises(MeasureError, match=message):
        read(path, ["a", "b"])


def test_read_rejects_missing_column_and_file(tmp_path):
    path = write_dat(tmp_path / "x.dat", simple_columns())
    with pytest.raises(MeasureError, match="no column c"):
        read(path, ["a", "c"])
    with pytest.raises(MeasureError, match="no data file"):
        read(tmp_path / "none.dat", ["a"])


def test_crossings_interpolate_both_directions():
    time = np.arange(0, 100.01, 1.0) * NS
    signal = logic(time, [(10.3 * NS, 42.7 * NS)], ramp=4 * NS)
    rises = crossings(time, signal, 0.9, "rise")
    falls = crossings(time, signal, 0.9, "fall")
    np.testing.assert_allclose(rises / NS, [10.3], atol=1e-9)
    np.testing.assert_allclose(falls / NS, [42.7], atol=1e-9)


def test_threshold_is_half_of_vdd_where_there_is_one():
    time = np.arange(0, 100.01, 0.1) * NS
    small = logic(time, [(20 * NS, 60 * NS)], high=0.8)
    with_vdd = {"time": time, "sig": small, "vdd": np.full_like(time, 1.8)}
    without_vdd = {"time": time, "sig": small}
    assert edges(with_vdd, "sig", "rise").size == 0
    np.testing.assert_allclose(edges(without_vdd, "sig", "rise") / NS, [20.0], atol=1e-6)
    np.testing.assert_allclose(edges(without_vdd, "sig", "fall") / NS, [60.0], atol=1e-6)


def test_threshold_follows_a_moving_vdd():
    time = np.arange(0, 100.01, 0.1) * NS
    vdd = np.where(time < 50 * NS, 1.0, 2.0)
    signal = np.full_like(time, 0.8)
    waves = {"time": time, "sig": signal, "vdd": vdd}
    falls = edges(waves, "sig", "fall")
    assert falls.size == 1 and 49.9 * NS < falls[0] < 50.1 * NS


def test_pulses_pair_rises_with_falls():
    time = np.arange(0, 200.01, 0.1) * NS
    waves = {"time": time, "sig": logic(time, [(-5 * NS, 10 * NS), (30 * NS, 70 * NS), (150 * NS, 300 * NS)])}
    found = pulses(waves, "sig")
    assert len(found) == 1
    np.testing.assert_allclose(np.array(found[0]) / NS, [30, 70], atol=1e-6)


def test_value_at_interpolates_and_rejects_outside():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert value_at(time, values, 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        value_at(time, values, 2.5)


def test_mean_over_unaligned_interval():
    time = np.arange(0, 11.0)
    values = 3.0 * time
    assert mean_over(time, values, 2.5, 7.25) == pytest.approx(3.0 * (2.5 + 7.25) / 2)


def test_last_outside_finds_the_final_entry():
    times = np.arange(0, 50.01, 0.01)
    samples = 1.0 + 0.5 * np.exp(-times / 4.0)
    last = last_outside(times, samples, 1.0, 1e-3)
    assert last == pytest.approx(4.0 * np.log(500.0), abs=1e-3)
    assert last_outside(times, np.full_like(times, 1.0), 1.0, 1e-3) is None


def test_command_line_needs_a_data_file(tmp_path):
    result = run_module("power")
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    result = run_module("power", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "power.dat" in result.stderr
