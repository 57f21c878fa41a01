# Tests of the residue-stage start-up measurement

import numpy as np
import pytest

from conftest import NS, logic, printed_figures, run_module, write_dat
from measure.residue_start import measure
from measure.waves import MeasureError

RISE = 50 * NS
FALL = 75 * NS
NODES = {"g1p": 0.8, "g1n": 0.8, "o1_cm": 0.9}


def decay(time, amplitude, tau, start=RISE):
    elapsed = np.maximum(time - start, 0)
    return np.where(time < start, amplitude, amplitude * np.exp(-elapsed / tau))


def record(path, settling, o1_difference=0.0, second_pulse=False):
    """settling: (amplitude, tau) of each of g1p, g1n and the o1 common mode from az's rise."""
    time = np.arange(0, 200 * NS, 0.02 * NS)
    az_pulses = [(RISE, FALL)] + ([(120 * NS, 145 * NS)] if second_pulse else [])
    columns = {"time": time, "az": logic(time, az_pulses)}
    values = {name: NODES[name] + decay(time, *settling[name]) for name in NODES}
    if second_pulse:
        for name in NODES:
            values[name] = values[name] + decay(time, 0.3, 8 * NS, start=120 * NS) * (time >= 120 * NS)
    columns["g1p"] = values["g1p"]
    columns["g1n"] = values["g1n"]

    # o1p and o1n may differ slowly; only their common mode counts
    difference = decay(time, o1_difference, 20 * NS)
    columns["o1p"] = values["o1_cm"] + difference / 2
    columns["o1n"] = values["o1_cm"] - difference / 2
    return write_dat(path, columns)


def expected(amplitude, tau, window=24.8 * NS):
    """Time at which the decay comes within 1 mV of its value at the end of az."""
    return -tau * np.log(1e-3 / abs(amplitude) + np.exp(-window / tau)) / NS


@pytest.mark.parametrize("slowest", list(NODES))
def test_slowest_node_sets_the_time(tmp_path, slowest):
    settling = {name: (0.05, 1.5 * NS) for name in NODES}
    settling[slowest] = (-0.2, 2.5 * NS)
    result = dict(measure(record(tmp_path / "residue_start.dat", settling)))
    assert result["settle_ns"] == pytest.approx(expected(0.2, 2.5 * NS), abs=0.02)


def test_output_difference_is_left_out(tmp_path):
    settling = {name: (0.05, 1.5 * NS) for name in NODES}
    result = dict(measure(record(tmp_path / "residue_start.dat", settling, o1_difference=0.3)))
    assert result["settle_ns"] == pytest.approx(expected(0.05, 1.5 * NS), abs=0.02)


def test_only_the_first_pulse_counts(tmp_path):
    settling = {name: (0.05, 1.5 * NS) for name in NODES}
    result = dict(measure(record(tmp_path / "residue_start.dat", settling, second_pulse=True)))
    assert result["settle_ns"] == pytest.approx(expected(0.05, 1.5 * NS), abs=0.02)


def test_settled_from_the_start_gives_zero(tmp_path):
    settling = {name: (0.0005, 1.5 * NS) for name in NODES}
    result = dict(measure(record(tmp_path / "residue_start.dat", settling)))
    assert result["settle_ns"] == 0.0


def test_missing_az_pulse_fails(tmp_path):
    path = record(tmp_path / "residue_start.dat", {name: (0.05, 1.5 * NS) for name in NODES})
    lines = path.read_text().splitlines()
    column = lines[0].split().index("az")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        fields[column] = "0.0"
        rows.append(" ".join(fields))
    path.write_text(lines[0] + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="no complete az pulse"):
        measure(path)


def test_command_line(tmp_path):
    settling = {name: (0.05, 1.5 * NS) for name in NODES}
    record(tmp_path / "residue_start.dat", settling)
    result = run_module("residue_start", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["settle_ns"] == pytest.approx(expected(0.05, 1.5 * NS), abs=0.02)
    (tmp_path / "residue_start.dat").write_text(" time az g1p g1n o1p o1n\n")
    result = run_module("residue_start", signoff_dir=tmp_path)
    assert result.returncode != 0
    assert "points" in result.stderr
